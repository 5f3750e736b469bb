axtern axt_pti_1 after extraction: switching point
.include corner.spice
.include cell.spice
.option gmin=1e-15

* The header sets vdd and vmid, and cell.spice holds the extracted axt_pti_1.
vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
vfraction fraction 0 0
ein a 0 fraction 0 {vdd}
ehalf half 0 vpwr 0 0.5
xdut a 0 vmid 0 vpwr vpwr y axt_pti_1

.control
* a step of VDD/2000 keeps the input step at or under 1 mV
dc vfraction 0 1 0.0005
meas dc vsw find v(a) when v(y)=v(half) cross=1
meas dc vsw_last find v(a) when v(y)=v(half) cross=last
.endc
.end
