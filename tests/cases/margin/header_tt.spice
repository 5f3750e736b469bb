* tt corner in the form that signoff writes, model lines left out
.option seed=1
.temp 25
.param vdd=1.8
.param vmid=0.8199
