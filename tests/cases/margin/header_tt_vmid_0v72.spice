* tt corner with VMID moved to 0.72 V, model lines left out
.option seed=1
.temp 25
.param vdd=1.8
.param vmid=0.72
