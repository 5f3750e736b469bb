axtern S2 diode-stack PTI: DC transfer, output levels and VPWR current
.include corner.spice
.option gmin=1e-15

* The header sets vdd, vmid and the sizes of every device, where m counts
* parallel fingers of width w:
*   up_w, up_l, up_m          first-stage pull-up, pfet_01v8_hvt, gate A
*   down_w, down_l, down_m    input nfet, gate A, drain on the first-stage node
*   diode_w, diode_l, diode_m diode-connected nfet under the input nfet
*   mid_up_*, mid_down_*      inverter on the first-stage node
*   out_up_*, out_down_*      output inverter
* Size parameters never use the name ln, which ngspice reads as the natural
* logarithm.

.subckt pti a y vpwr vgnd
xup stage a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={up_w} l={up_l} m={up_m}
xdown stage a stack vgnd sky130_fd_pr__nfet_01v8 w={down_w} l={down_l} m={down_m}
xdiode stack stack vgnd vgnd sky130_fd_pr__nfet_01v8 w={diode_w} l={diode_l} m={diode_m}
xmid_up inner stage vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={mid_up_w} l={mid_up_l} m={mid_up_m}
xmid_down inner stage vgnd vgnd sky130_fd_pr__nfet_01v8 w={mid_down_w} l={mid_down_l} m={mid_down_m}
xout_up y inner vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={out_up_w} l={out_up_l} m={out_up_m}
xout_down y inner vgnd vgnd sky130_fd_pr__nfet_01v8 w={out_down_w} l={out_down_l} m={out_down_m}
.ends

* TRANSFER CURVE
vpwr_sweep vpwr_sweep 0 {vdd}
vfraction fraction 0 0
ein in_sweep 0 fraction 0 {vdd}
ehalf half 0 vpwr_sweep 0 0.5
xsweep in_sweep y_sweep vpwr_sweep 0 pti

* FIXED INPUTS
vin_low in_low 0 0
vin_mid_low in_mid_low 0 {vmid - 0.1*vdd}
vin_mid in_mid 0 {vmid}
vin_mid_high in_mid_high 0 {vmid + 0.1*vdd}
vin_high in_high 0 {vdd}
vpwr_low vpwr_low 0 {vdd}
vpwr_mid_low vpwr_mid_low 0 {vdd}
vpwr_mid vpwr_mid 0 {vdd}
vpwr_mid_high vpwr_mid_high 0 {vdd}
vpwr_high vpwr_high 0 {vdd}
xlow in_low y_low vpwr_low 0 pti
xmid_low in_mid_low y_mid_low vpwr_mid_low 0 pti
xmid in_mid y_mid vpwr_mid 0 pti
xmid_high in_mid_high y_mid_high vpwr_mid_high 0 pti
xhigh in_high y_high vpwr_high 0 pti

* DRIVE WITH THE OUTPUT HELD AT VDD/2
* Drive is taken at the held node, because VPWR also feeds the inner stages.
vpwr_drive_up vpwr_drive_up 0 {vdd}
vhold_up y_drive_up 0 {vdd/2}
xdrive_up in_low y_drive_up vpwr_drive_up 0 pti
vpwr_drive_down vpwr_drive_down 0 {vdd}
vhold_down y_drive_down 0 {vdd/2}
xdrive_down in_high y_drive_down vpwr_drive_down 0 pti

.control
op
let vout_low = v(y_low)
let vout_mid_low = v(y_mid_low)
let vout_mid = v(y_mid)
let vout_mid_high = v(y_mid_high)
let vout_high = v(y_high)
let vstage_mid_high = v(xmid_high.stage)
let vstage_high = v(xhigh.stage)
let idd_low = -i(vpwr_low)
let idd_mid_low = -i(vpwr_mid_low)
let idd_mid = -i(vpwr_mid)
let idd_mid_high = -i(vpwr_mid_high)
let idd_high = -i(vpwr_high)
let idrive_up = i(vhold_up)
let idrive_down = -i(vhold_down)
print vout_low
print vout_mid_low
print vout_mid
print vout_mid_high
print vout_high
print vstage_mid_high
print vstage_high
print idd_low
print idd_mid_low
print idd_mid
print idd_mid_high
print idd_high
print idrive_up
print idrive_down

* a step of VDD/2000 keeps the input step at or under 1 mV
dc vfraction 0 1 0.0005
meas dc vsw find v(in_sweep) when v(y_sweep)=v(half) cross=1
meas dc vsw_last find v(in_sweep) when v(y_sweep)=v(half) cross=last
meas dc vsw_stage find v(in_sweep) when v(xsweep.stage)=v(half) cross=1
.endc
.end
