# The platform's TAP_CELL_NAME is set after this design's config.mk, so the master is named here.
tapcell -distance 14 -tapcell_master axt_tap_1
