[nti]
candidate = "nti_g"
form = "skewed"
up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 0.42, l = 2.0, count = 1, fingers = 1}
down = {model = "sky130_fd_pr__nfet_01v8", w = 0.5, l = 0.35, count = 1, fingers = 2}

[pti]
candidate = "pti_a"
form = "ratioed"
up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 4.0, l = 0.15, count = 1, fingers = 1}
down = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 8.0, count = 2, fingers = 1}

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
signoff = true
vmid = 0.8199
meets_limit = true
nti_vsw = {25 = 0.5848, 85 = 0.5688, 100 = 0.5646}
pti_vsw = {25 = 1.0549, 85 = 1.1707, 100 = 1.1991}
nti_margin_mv = 55.1
pti_margin_mv = 55.0
nti_low_margin_mv = 384.6
pti_high_margin_mv = 420.9
nti_vout = {25 = [1.8, 0.0145, 0.0002, 0.0, 0.0], 85 = [1.8, 0.0179, 0.0009, 0.0], 100 = [1.8, 0.0188, 0.0012, 0.0001, 0.0]}
nti_idd_na = {25 = [0.0002995, 279.7, 28.32, 0.8084, 0.001216], 85 = [0.007919, 486.5, 102.6, 6.982, 0.001216], 100 = [0.01546, 539.7, 129.2, 10.69, 0.001217]}
pti_vout = {25 = [1.8, 1.7999, 1.7984, 1.7134, 0.0], 85 = [1.8, 1.7999, 1.799, 1.7916, 0.0], 100 = [1.8, 1.7999, 1.7991, 1.7935, 0.0]}
pti_idd_na = {25 = [2.412e-05, 32.68, 198.2, 523.3, 0.0009778], 85 = [0.0002489, 46.64, 209.8, 496.9, 0.003657], 100 = [0.0004594, 49.97, 212.1, 491.1, 0.009656]}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
signoff = true
vmid = 0.6948
meets_limit = false
nti_vsw = {25 = 0.5369, 85 = 0.5311, 100 = 0.5287}
pti_vsw = {25 = 0.8527, 85 = 0.9532, 100 = 0.9786}
nti_margin_mv = -2.1
pti_margin_mv = -2.1
nti_low_margin_mv = 368.7
pti_high_margin_mv = 461.4
nti_vout = {25 = [1.6, 0.9964, 0.0001, 0.0, 0.0], 85 = [1.6, 0.5077, 0.0007, 0.0, 0.0], 100 = [1.6, 0.3478, 0.0009, 0.0, 0.0]}
nti_idd_na = {25 = [0.0001344, 63.71, 3.68, 0.1028, 0.0003728], 85 = [0.00371, 167.2, 22.99, 1.385, 0.0003731], 100 = [0.007447, 198.0, 32.31, 2.292, 0.0003738]}
pti_vout = {25 = [1.6, 1.6, 1.5985, 0.7391, 0.0], 85 = [1.6, 1.6, 1.5994, 1.5874, 0.0], 100 = [1.6, 1.6, 1.5995, 1.5915, 0.0]}
pti_idd_na = {25 = [1.956e-05, 3.064, 44.25, 188.3, 0.0002224], 85 = [0.0001633, 7.032, 58.51, 200.5, 0.0005296], 100 = [0.0003008, 8.268, 61.79, 202.4, 0.001268]}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.95
temp = 100
signoff = false
vmid = 0.9055
meets_limit = true
nti_vsw = {25 = 0.5977, 85 = 0.578, 100 = 0.5734}
pti_vsw = {25 = 1.2133, 85 = 1.3277, 100 = 1.3562}
nti_margin_mv = 112.8
pti_margin_mv = 112.8
nti_low_margin_mv = 378.4
pti_high_margin_mv = 398.8
nti_vout = {25 = [1.95, 0.0094, 0.0005, 0.0, 0.0], 85 = [1.95, 0.0127, 0.0015, 0.0001, 0.0], 100 = [1.95, 0.0136, 0.0018, 0.0001, 0.0]}
nti_idd_na = {25 = [0.0007531, 677.8, 110.5, 4.301, 0.002322], 85 = [0.01782, 975.3, 271.7, 25.87, 0.002323], 100 = [0.03371, 1049.0, 319.9, 36.76, 0.002324]}
pti_vout = {25 = [1.95, 1.9497, 1.9475, 1.9223, 0.0], 85 = [1.95, 1.9497, 1.9481, 1.9398, 0.0], 100 = [1.95, 1.9497, 1.9482, 1.9412, 0.0]}
pti_idd_na = {25 = [3.191e-05, 109.0, 420.2, 928.3, 0.002644], 85 = [0.0003951, 127.2, 410.6, 840.3, 0.0245], 100 = [0.0007256, 131.1, 408.3, 822.2, 0.06832]}

[[candidate]]
name = "nti_g"
literal = "nti"
form = "skewed"
up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 0.42, l = 2.0, count = 1, fingers = 1}
down = {model = "sky130_fd_pr__nfet_01v8", w = 0.5, l = 0.35, count = 1, fingers = 2}
small = true
reference = false
vsw_tt = {25 = 0.5848, 85 = 0.5688, 100 = 0.5646}
vsw_ss = {25 = 0.5369, 85 = 0.5311, 100 = 0.5287}
vsw_ff = {25 = 0.5977, 85 = 0.578, 100 = 0.5734}
idd_half_na_tt = {25 = 6.539, 85 = 35.75, 100 = 49.17}
idd_half_na_ss = {25 = 0.3702, 85 = 3.797, 100 = 5.984}
idd_half_na_ff = {25 = 40.48, 85 = 137.3, 100 = 171.3}
idrive_up_ua_tt = {25 = 4.618, 85 = 4.596, 100 = 4.594}
idrive_up_ua_ss = {25 = 2.167, 85 = 2.332, 100 = 2.37}
idrive_up_ua_ff = {25 = 7.377, 85 = 7.14, 100 = 7.095}
idrive_down_ua_tt = {25 = 269.8, 85 = 235.0, 100 = 227.4}
idrive_down_ua_ss = {25 = 172.5, 85 = 150.9, 100 = 146.3}
idrive_down_ua_ff = {25 = 368.8, 85 = 321.9, 100 = 311.6}
paired_with = "pti_a"
window_margin_mv = -2.1

[[candidate]]
name = "pti_a"
literal = "pti"
form = "ratioed"
up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 4.0, l = 0.15, count = 1, fingers = 1}
down = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 8.0, count = 2, fingers = 1}
small = false
reference = false
vsw_tt = {25 = 1.0549, 85 = 1.1707, 100 = 1.1991}
vsw_ss = {25 = 0.8527, 85 = 0.9532, 100 = 0.9786}
vsw_ff = {25 = 1.2133, 85 = 1.3277, 100 = 1.3562}
idd_half_na_tt = {25 = 324.4, 85 = 323.7, 100 = 323.2}
idd_half_na_ss = {25 = 127.2, 85 = 141.4, 100 = 144.3}
idd_half_na_ff = {25 = 579.7, 85 = 548.1, 100 = 541.3}
idrive_up_ua_tt = {25 = 450.3, 85 = 467.1, 100 = 470.2}
idrive_up_ua_ss = {25 = 262.7, 85 = 296.6, 100 = 304.6}
idrive_up_ua_ff = {25 = 421.6, 85 = 439.9, 100 = 439.3}
idrive_down_ua_tt = {25 = 3.421, 85 = 2.773, 100 = 2.644}
idrive_down_ua_ss = {25 = 2.141, 85 = 1.783, 100 = 1.71}
idrive_down_ua_ff = {25 = 4.764, 85 = 3.802, 100 = 3.612}
paired_with = "nti_g"
window_margin_mv = -2.1
