axtern tie pull-up: off-state VPWR leakage of one 0.42 um pfet by model and length
.include corner.spice
.option gmin=1e-15

* Each pull-up is off (gate and source at VPWR) with its drain at VGND, as in the LO inverter.
vpwr_hvt_15 vpwr_hvt_15 0 {vdd}
xhvt_15 0 vpwr_hvt_15 vpwr_hvt_15 vpwr_hvt_15 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
vpwr_svt_15 vpwr_svt_15 0 {vdd}
xsvt_15 0 vpwr_svt_15 vpwr_svt_15 vpwr_svt_15 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vpwr_hvt_35 vpwr_hvt_35 0 {vdd}
xhvt_35 0 vpwr_hvt_35 vpwr_hvt_35 vpwr_hvt_35 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
vpwr_svt_35 vpwr_svt_35 0 {vdd}
xsvt_35 0 vpwr_svt_35 vpwr_svt_35 vpwr_svt_35 sky130_fd_pr__pfet_01v8 w=0.42 l=0.35

.control
op
let hvt_15_pa = -1e12 * i(vpwr_hvt_15)
let svt_15_pa = -1e12 * i(vpwr_svt_15)
let hvt_35_pa = -1e12 * i(vpwr_hvt_35)
let svt_35_pa = -1e12 * i(vpwr_svt_35)
let ratio_15 = svt_15_pa / hvt_15_pa
let ratio_35 = svt_35_pa / hvt_35_pa
print hvt_15_pa svt_15_pa ratio_15 hvt_35_pa svt_35_pa ratio_35
.endc
.end
