axtern test deck that only reads its header
.include corner.spice
vsupply a 0 1
rload a 0 1k
.op
.end
