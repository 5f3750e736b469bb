axtern power-up: VMID ramped before, with and after VPWR
.option gmin=1e-15

* VMID BEFORE VPWR
vpwr_b vpwr_b 0 pwl(0 0 2u 0 3u {vdd})
vmid_b vmid_b 0 pwl(0 0 1u {vmid})
xtie_b 0 vmid_b 0 vpwr_b vpwr_b tm_b axt_tiem_1
xnti0_b 0 0 vmid_b 0 vpwr_b vpwr_b nti0_b axt_nti_1
xnti1_b tm_b 0 vmid_b 0 vpwr_b vpwr_b nti1_b axt_nti_1
xnti2_b vpwr_b 0 vmid_b 0 vpwr_b vpwr_b nti2_b axt_nti_1
xpti0_b 0 0 vmid_b 0 vpwr_b vpwr_b pti0_b axt_pti_1
xpti1_b tm_b 0 vmid_b 0 vpwr_b vpwr_b pti1_b axt_pti_1
xpti2_b vpwr_b 0 vmid_b 0 vpwr_b vpwr_b pti2_b axt_pti_1
xconb_b 0 vmid_b 0 vpwr_b vpwr_b hi_b lo_b axt_conb_1
bwrong_b wrong_b 0 v = (abs(v(tm_b) - {vmid}) > 0.1*{vdd})
+ + (v(nti0_b) < 0.9*{vdd}) + (v(nti1_b) > 0.1*{vdd}) + (v(nti2_b) > 0.1*{vdd})
+ + (v(pti0_b) < 0.9*{vdd}) + (v(pti1_b) < 0.9*{vdd}) + (v(pti2_b) > 0.1*{vdd})
+ + (v(hi_b) < 0.9*{vdd}) + (v(lo_b) > 0.1*{vdd})

* VMID WITH VPWR
vpwr_w vpwr_w 0 pwl(0 0 1u {vdd})
vmid_w vmid_w 0 pwl(0 0 1u {vmid})
xtie_w 0 vmid_w 0 vpwr_w vpwr_w tm_w axt_tiem_1
xnti0_w 0 0 vmid_w 0 vpwr_w vpwr_w nti0_w axt_nti_1
xnti1_w tm_w 0 vmid_w 0 vpwr_w vpwr_w nti1_w axt_nti_1
xnti2_w vpwr_w 0 vmid_w 0 vpwr_w vpwr_w nti2_w axt_nti_1
xpti0_w 0 0 vmid_w 0 vpwr_w vpwr_w pti0_w axt_pti_1
xpti1_w tm_w 0 vmid_w 0 vpwr_w vpwr_w pti1_w axt_pti_1
xpti2_w vpwr_w 0 vmid_w 0 vpwr_w vpwr_w pti2_w axt_pti_1
xconb_w 0 vmid_w 0 vpwr_w vpwr_w hi_w lo_w axt_conb_1
bwrong_w wrong_w 0 v = (abs(v(tm_w) - {vmid}) > 0.1*{vdd})
+ + (v(nti0_w) < 0.9*{vdd}) + (v(nti1_w) > 0.1*{vdd}) + (v(nti2_w) > 0.1*{vdd})
+ + (v(pti0_w) < 0.9*{vdd}) + (v(pti1_w) < 0.9*{vdd}) + (v(pti2_w) > 0.1*{vdd})
+ + (v(hi_w) < 0.9*{vdd}) + (v(lo_w) > 0.1*{vdd})

* VMID AFTER VPWR
vpwr_a vpwr_a 0 pwl(0 0 1u {vdd})
vmid_a vmid_a 0 pwl(0 0 2u 0 3u {vmid})
xtie_a 0 vmid_a 0 vpwr_a vpwr_a tm_a axt_tiem_1
xnti0_a 0 0 vmid_a 0 vpwr_a vpwr_a nti0_a axt_nti_1
xnti1_a tm_a 0 vmid_a 0 vpwr_a vpwr_a nti1_a axt_nti_1
xnti2_a vpwr_a 0 vmid_a 0 vpwr_a vpwr_a nti2_a axt_nti_1
xpti0_a 0 0 vmid_a 0 vpwr_a vpwr_a pti0_a axt_pti_1
xpti1_a tm_a 0 vmid_a 0 vpwr_a vpwr_a pti1_a axt_pti_1
xpti2_a vpwr_a 0 vmid_a 0 vpwr_a vpwr_a pti2_a axt_pti_1
xconb_a 0 vmid_a 0 vpwr_a vpwr_a hi_a lo_a axt_conb_1
bwrong_a wrong_a 0 v = (abs(v(tm_a) - {vmid}) > 0.1*{vdd})
+ + (v(nti0_a) < 0.9*{vdd}) + (v(nti1_a) > 0.1*{vdd}) + (v(nti2_a) > 0.1*{vdd})
+ + (v(pti0_a) < 0.9*{vdd}) + (v(pti1_a) < 0.9*{vdd}) + (v(pti2_a) > 0.1*{vdd})
+ + (v(hi_a) < 0.9*{vdd}) + (v(lo_a) > 0.1*{vdd})

.control
tran 2n 5u
meas tran wrong_before find v(wrong_b) at=5u
meas tran wrong_with find v(wrong_w) at=5u
meas tran wrong_after find v(wrong_a) at=5u
let powerup_wrong = wrong_before + wrong_with + wrong_after

* PEAK SUPPLY CURRENTS
let vmid_before_ua = 1e6 * vecmax(abs(i(vmid_b)))
let vmid_with_ua = 1e6 * vecmax(abs(i(vmid_w)))
let vmid_after_ua = 1e6 * vecmax(abs(i(vmid_a)))
let vmid_peak_ua = vmid_before_ua
if vmid_with_ua > vmid_peak_ua
  let vmid_peak_ua = vmid_with_ua
end
if vmid_after_ua > vmid_peak_ua
  let vmid_peak_ua = vmid_after_ua
end
let vpwr_peak_ua = 1e6 * vecmax(abs(i(vpwr_b)))
if 1e6 * vecmax(abs(i(vpwr_w))) > vpwr_peak_ua
  let vpwr_peak_ua = 1e6 * vecmax(abs(i(vpwr_w)))
end
if 1e6 * vecmax(abs(i(vpwr_a))) > vpwr_peak_ua
  let vpwr_peak_ua = 1e6 * vecmax(abs(i(vpwr_a)))
end
print powerup_wrong vmid_peak_ua vmid_before_ua vmid_with_ua vmid_after_ua vpwr_peak_ua
.endc
.end
