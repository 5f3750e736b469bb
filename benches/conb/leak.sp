axtern axt_conb_1 supply leakage with HI and LO unloaded
.option gmin=1e-15

vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
xtie 0 vmid 0 vpwr vpwr hi lo axt_conb_1

.control
op
let vpwr_leak_pa = -1e12 * i(vpwr)
print vpwr_leak_pa
.endc
.end
