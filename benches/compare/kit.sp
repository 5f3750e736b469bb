axtern physical cells: sky130_fd_sc_hd decap_4 and diode_2 under the axtern benches' conditions
.include corner.spice
.include kit.spice
.option gmin=1e-15

vpwr vpwr 0 {vdd} ac 1
vgnd vgnd 0 0
vdiode diode 0 {vdd}
xdecap vgnd vgnd vpwr vpwr sky130_fd_sc_hd__decap_4
* diode_2 holds one diode of 0.4347 um2 and 2.64 um (its LEF and netlist). Its netlist writes the area
* as 4.347e+11 with no unit, a million million times the area that Magic writes for axt_ant_1, so the
* device is placed here with the area in um2.
xdiode vgnd diode sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64

.control
ac lin 1 1meg 1meg
let decap_ff = 1e15 * abs(imag(i(vgnd))) / (2 * pi * 1e6)
print decap_ff
op
let decap_leak_pa = 1e12 * abs(i(vpwr))
let diode_leak_pa = 1e12 * abs(i(vdiode))
print decap_leak_pa diode_leak_pa
.endc
.end
