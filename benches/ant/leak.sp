axtern axt_ant_1 diode leakage with DIODE at levels 1 and 2
.include corner.spice
.include cell.spice
.option gmin=1e-15

vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
vhigh high 0 {vdd}
vmiddle middle 0 {vmid}
xhigh high 0 vmid 0 vpwr vpwr axt_ant_1
xmiddle middle 0 vmid 0 vpwr vpwr axt_ant_1

.control
op
let leak_2_pa = 1e12 * abs(i(vhigh))
let leak_1_pa = 1e12 * abs(i(vmiddle))
print leak_2_pa leak_1_pa
.endc
.end
