axtern axt_nti_1 operating point at A = VMID
.include corner.spice
.include cell.spice
.option gmin=1e-15

vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
vgnd vgnd 0 0
va a 0 {vmid}
x1 a vgnd vmid vgnd vpwr vpwr y axt_nti_1

.control
op
let y_op = v(y)
let ipwr_op = i(vpwr)
let ignd_op = i(vgnd)
let imid_op = i(vmid)
print y_op ipwr_op ignd_op imid_op
.endc
.end
