axtern cascade: literals fed a level 1 that has strayed by 10% of VDD
.option gmin=1e-15

* SUPPLIES AND STRAYED LEVEL 1
vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}
vlow low 0 {vmid - 0.1*vdd}
vhigh high 0 {vmid + 0.1*vdd}

* NTI
xnti_low low 0 vmid 0 vpwr vpwr nti_low axt_nti_1
xnti_high high 0 vmid 0 vpwr vpwr nti_high axt_nti_1

* PTI
xpti_low low 0 vmid 0 vpwr vpwr pti_low axt_pti_1
xpti_high high 0 vmid 0 vpwr vpwr pti_high axt_pti_1

* DUAL-RAIL PTI
* The PTI of A is the inverse of the NTI of AN, and AN carries its own stray level 1.
xntn_low low 0 vmid 0 vpwr vpwr ntn_low axt_nti_1
xntn_high high 0 vmid 0 vpwr vpwr ntn_high axt_nti_1
xinv_low ntn_low 0 0 vpwr vpwr pair_low sky130_fd_sc_hd__inv_1
xinv_high ntn_high 0 0 vpwr vpwr pair_high sky130_fd_sc_hd__inv_1

* READING
* An output counts wrong when it lies more than 10% of VDD from its level (NTI 0, PTI 2).
bwrong wrong 0 v = (v(nti_low) > 0.1*{vdd}) + (v(nti_high) > 0.1*{vdd})
+ + (v(pti_low) < 0.9*{vdd}) + (v(pti_high) < 0.9*{vdd})
+ + (v(pair_low) < 0.9*{vdd}) + (v(pair_high) < 0.9*{vdd})
berror error 0 v = 100/{vdd} * max(max(v(nti_low), v(nti_high)),
+ max(max({vdd} - v(pti_low), {vdd} - v(pti_high)), max({vdd} - v(pair_low), {vdd} - v(pair_high))))

.control
op
let cascade_wrong = v(wrong)
let cascade_err_pct = v(error)
let nti_low_v = v(nti_low)
let nti_high_v = v(nti_high)
let pti_low_v = v(pti_low)
let pti_high_v = v(pti_high)
let pair_low_v = v(pair_low)
let pair_high_v = v(pair_high)
print cascade_wrong cascade_err_pct nti_low_v nti_high_v pti_low_v pti_high_v pair_low_v pair_high_v
.endc
.end
