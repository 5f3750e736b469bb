axtern axt_decapm_4 capacitance per supply pair and leakage per supply
.option gmin=1e-15

* VMID carries the AC drive, so the AC current in each rail's source is the capacitance to VMID.
vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid} ac 1
vgnd vgnd 0 0
xdecap vgnd vmid vgnd vpwr vpwr axt_decapm_4

.control
ac lin 1 1meg 1meg
let cap_mid_gnd_ff = 1e15 * abs(imag(i(vgnd))) / (2 * pi * 1e6)
let cap_pwr_mid_ff = 1e15 * abs(imag(i(vpwr))) / (2 * pi * 1e6)
print cap_mid_gnd_ff cap_pwr_mid_ff
op
let leak_vpwr_pa = 1e12 * abs(i(vpwr))
let leak_vmid_pa = 1e12 * abs(i(vmid))
let leak_vgnd_pa = 1e12 * abs(i(vgnd))
let leak_pa = leak_vpwr_pa
if leak_vmid_pa > leak_pa
  let leak_pa = leak_vmid_pa
end
if leak_vgnd_pa > leak_pa
  let leak_pa = leak_vgnd_pa
end
print leak_vpwr_pa leak_vmid_pa leak_vgnd_pa leak_pa
.endc
.end
