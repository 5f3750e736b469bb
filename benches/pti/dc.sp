axtern S2 PTI candidate as a cell: DC transfer, output levels and VPWR current
.include corner.spice
.option gmin=1e-15

* The header sets vdd and vmid and defines the subcircuit dut with the cell's
* ports (a vgnd vmid vnb vpb vpwr y).

vmid vmid 0 {vmid}

* TRANSFER CURVE
vpwr_sweep vpwr_sweep 0 {vdd}
vfraction fraction 0 0
ein in_sweep 0 fraction 0 {vdd}
ehalf half 0 vpwr_sweep 0 0.5
xsweep in_sweep 0 vmid 0 vpwr_sweep vpwr_sweep y_sweep dut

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
xlow in_low 0 vmid 0 vpwr_low vpwr_low y_low dut
xmid_low in_mid_low 0 vmid 0 vpwr_mid_low vpwr_mid_low y_mid_low dut
xmid in_mid 0 vmid 0 vpwr_mid vpwr_mid y_mid dut
xmid_high in_mid_high 0 vmid 0 vpwr_mid_high vpwr_mid_high y_mid_high dut
xhigh in_high 0 vmid 0 vpwr_high vpwr_high y_high dut

* DRIVE WITH THE OUTPUT HELD AT VDD/2
* Drive is taken at the held node, because VPWR also feeds the inner stages.
vpwr_drive_up vpwr_drive_up 0 {vdd}
vhold_up y_drive_up 0 {vdd/2}
xdrive_up in_low 0 vmid 0 vpwr_drive_up vpwr_drive_up y_drive_up dut
vpwr_drive_down vpwr_drive_down 0 {vdd}
vhold_down y_drive_down 0 {vdd/2}
xdrive_down in_high 0 vmid 0 vpwr_drive_down vpwr_drive_down y_drive_down dut

.control
op
let vout_low = v(y_low)
let vout_mid_low = v(y_mid_low)
let vout_mid = v(y_mid)
let vout_mid_high = v(y_mid_high)
let vout_high = v(y_high)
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
.endc
.end
