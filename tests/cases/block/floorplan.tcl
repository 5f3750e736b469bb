# A floorplan with axt_tap_1 columns and the platform's supply grid, on which the test sources
# block/vmid.tcl. AXT_PLANT chooses what to break first: none, kit_tap, cut_row or no_grid.
set root $::env(AXT_ROOT)
set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef [lsort [glob $root/lef/*.lef]] {
    read_lef $lef
}
read_verilog $root/tests/cases/block/one_nti.v
link_design axt_case

initialize_floorplan -die_area {0 0 60.72 57.12} -core_area {5.52 5.44 55.2 51.68} -site unithd
source $platform/make_tracks.tcl
tapcell -distance 14 -tapcell_master axt_tap_1

set block [ord::get_db_block]
set row [lindex [$block getRows] 3]
set row_box [$row getBBox]

# PLANTS
switch $::env(AXT_PLANT) {
    none - no_grid {}
    kit_tap {
        set master [[ord::get_db] findMaster sky130_fd_sc_hd__tapvpwrvgnd_1]
        set inst [odb::dbInst_create $block $master planted_tap]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {[$row_box xMin] + 20 * 460}] [$row_box yMin]
        $inst setPlacementStatus PLACED
    }
    cut_row {
        set site [$row getSite]
        set name [$row getName]
        set orient [$row getOrient]
        set x [$row_box xMin]
        set y [$row_box yMin]
        set sites [$row getSiteCount]
        odb::dbRow_destroy $row
        odb::dbRow_create $block ${name}_left $site $x $y $orient HORIZONTAL 40 460
        odb::dbRow_create $block ${name}_right $site [expr {$x + 44 * 460}] $y $orient HORIZONTAL \
            [expr {$sites - 44}] 460
    }
    default {
        error "floorplan.tcl: unknown plant $::env(AXT_PLANT)"
    }
}

# SUPPLY GRID
if {$::env(AXT_PLANT) ne "no_grid"} {
    source $platform/pdn.tcl
    pdngen
}
