axtern PTI output edges, beside the dual-rail literal
.include corner.spice
.option gmin=1e-15

* The header sets vdd, vmid, vmid_high (VMID + 10% of VDD), vmid_low
* (VMID - 10% of VDD) and tstop, and defines the subcircuits dut (ports a vgnd
* vmid vnb vpb vpwr y), nti and inv (ports a y vpwr vgnd). The reference is
* inv driven by nti of AN, so its input rises from 0 where the PTI's falls from
* VDD, and it steps to vmid_low where the PTI steps to vmid_high.

* 80 ps from 20 to 80% of the step
.param ramp = 133.33p
.param start = 1n

vpwr vpwr 0 {vdd}
vmid vmid 0 {vmid}

* PTI, VDD TO VMID
va_mid a_mid 0 pwl(0 {vdd} {start} {vdd} {start + ramp} {vmid})
xdut_mid a_mid 0 vmid 0 vpwr vpwr y_mid dut
xnti_load_mid y_mid nti_load_mid vpwr 0 nti
xpti_load_mid y_mid 0 vmid 0 vpwr vpwr pti_load_mid dut
cload_mid y_mid 0 5f

* PTI, VDD TO VMID + 10%
va_high a_high 0 pwl(0 {vdd} {start} {vdd} {start + ramp} {vmid_high})
xdut_high a_high 0 vmid 0 vpwr vpwr y_high dut
xnti_load_high y_high nti_load_high vpwr 0 nti
xpti_load_high y_high 0 vmid 0 vpwr vpwr pti_load_high dut
cload_high y_high 0 5f

* PTI, 0 TO VDD
va_rise a_rise 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
xdut_rise a_rise 0 vmid 0 vpwr vpwr y_rise dut
xnti_load_rise y_rise nti_load_rise vpwr 0 nti
xpti_load_rise y_rise 0 vmid 0 vpwr vpwr pti_load_rise dut
cload_rise y_rise 0 5f

* DUAL-RAIL LITERAL, AN FROM 0 TO VMID
van_mid an_mid 0 pwl(0 0 {start} 0 {start + ramp} {vmid})
xref_nti_mid an_mid ref_inner_mid vpwr 0 nti
xref_inv_mid ref_inner_mid yref_mid vpwr 0 inv
xref_nti_load_mid yref_mid ref_nti_load_mid vpwr 0 nti
xref_pti_load_mid yref_mid 0 vmid 0 vpwr vpwr ref_pti_load_mid dut
cref_load_mid yref_mid 0 5f

* DUAL-RAIL LITERAL, AN FROM 0 TO VMID - 10%
van_low an_low 0 pwl(0 0 {start} 0 {start + ramp} {vmid_low})
xref_nti_low an_low ref_inner_low vpwr 0 nti
xref_inv_low ref_inner_low yref_low vpwr 0 inv
xref_nti_load_low yref_low ref_nti_load_low vpwr 0 nti
xref_pti_load_low yref_low 0 vmid 0 vpwr vpwr ref_pti_load_low dut
cref_load_low yref_low 0 5f

.tran 2p {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata edge.txt v(a_mid) v(y_mid) v(a_high) v(y_high) v(an_mid) v(yref_mid) v(an_low) v(yref_low) v(a_rise) v(y_rise)
.endc
.end
