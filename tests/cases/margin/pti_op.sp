axtern axt_pti_1 netlist: output at inputs around a given switching point
.include corner.spice
.include cell.spice
.option gmin=1e-15

* The header sets vdd, vmid, vsw and step.
vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
vin_below in_below 0 {vsw - step}
vin_at in_at 0 {vsw}
vin_above in_above 0 {vsw + step}
xbelow in_below 0 vmid 0 vpwr vpwr y_below axt_pti_1
xat in_at 0 vmid 0 vpwr vpwr y_at axt_pti_1
xabove in_above 0 vmid 0 vpwr vpwr y_above axt_pti_1

.control
op
let vout_below = v(y_below)
let vout_at = v(y_at)
let vout_above = v(y_above)
print vout_below
print vout_at
print vout_above
.endc
.end
