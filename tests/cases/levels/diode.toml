[nti]
candidate = "nti_g"
form = "skewed"
up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 0.42, l = 2.0, count = 1, fingers = 1}
down = {model = "sky130_fd_pr__nfet_01v8", w = 0.5, l = 0.35, count = 1, fingers = 2}

[pti]
candidate = "pti_d"
form = "diode"
up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.0, l = 0.15, count = 1, fingers = 4}
down = {model = "sky130_fd_pr__nfet_01v8", w = 0.5, l = 0.15, count = 1, fingers = 1}
diode = {model = "sky130_fd_pr__nfet_01v8", w = 0.5, l = 0.15, count = 1, fingers = 3}
mid_up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 0.42, l = 0.15, count = 1, fingers = 1}
mid_down = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 0.15, count = 1, fingers = 1}
out_up = {model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.0, l = 0.15, count = 1, fingers = 1}
out_down = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 0.15, count = 1, fingers = 1}

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
signoff = true
vmid = 0.84
meets_limit = true
nti_vsw = {25 = 0.62, 85 = 0.6, 100 = 0.59}
pti_vsw = {25 = 1.06, 85 = 1.17, 100 = 1.2}
nti_margin_mv = 40.0
pti_margin_mv = 40.0
nti_low_margin_mv = 410.0
pti_high_margin_mv = 420.0

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
signoff = true
vmid = 0.7
meets_limit = false
nti_vsw = {25 = 0.545, 85 = 0.54, 100 = 0.54}
pti_vsw = {25 = 0.855, 85 = 0.95, 100 = 0.98}
nti_margin_mv = -5.0
pti_margin_mv = -5.0
nti_low_margin_mv = 380.0
pti_high_margin_mv = 460.0

[[corner]]
name = "ff"
process = "ff"
vdd = 1.95
temp = 100
signoff = false
vmid = 0.92
meets_limit = true
nti_vsw = {25 = 0.63, 85 = 0.61, 100 = 0.61}
pti_vsw = {25 = 1.21, 85 = 1.33, 100 = 1.36}
nti_margin_mv = 95.0
pti_margin_mv = 95.0
nti_low_margin_mv = 415.0
pti_high_margin_mv = 395.0
