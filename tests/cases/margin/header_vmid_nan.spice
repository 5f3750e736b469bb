* tt corner with VMID not a number
.option seed=1
.temp 25
.param vdd=1.8
.param vmid = nan
