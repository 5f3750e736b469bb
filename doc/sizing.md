# Sizing

## PTI (study S2)

axt_pti_1 is a diode-stack PTI restored by two inverters. The first stage is an hvt pull-up over the
input nfet in series with a diode-connected nfet, so its node (stage) is pulled low only when A is
about two nfet thresholds above ground. Two inverters (stage to inner to Y) restore the levels and
keep the output polarity. The cell needs no VMID connection and has no device longer than 0.15 um.
It is 12 sites wide (5.52 um).

| device | role | model | W/L (um) | fingers |
|---|---|---|---|---|
| M1 | first-stage pull-up, gate A | pfet_01v8_hvt | 1/0.15 | 4 |
| M2 | input nfet, stage to stack | nfet_01v8 | 0.5/0.15 | 1 |
| M3 | diode, stack to VGND, gate on stack | nfet_01v8 | 0.5/0.15 | 3 |
| M4, M5 | middle inverter, stage to inner | pfet_01v8_hvt, nfet_01v8 | 0.42/0.15, 0.42/0.15 | 1, 1 |
| M6, M7 | output inverter, inner to Y | pfet_01v8_hvt, nfet_01v8 | 1/0.15, 0.42/0.15 | 1, 1 |

The switching point must lie at least 10% of VDD plus 20 mV above VMID (the pti_margin_mv rule) and
at least 10% of VDD plus 20 mV below VDD (pti_high_margin_mv). The study used the VMID expected after
the re-fix, 0.805 V at tt and 0.737 V at ss, which puts the lower bound at 1.005 V (tt) and 0.917 V
(ss). The upper bound is 1.600 V (tt) and 1.420 V (ss).

### How the figures were made

Every figure below comes from these commands, run on the schematic devices (no layout parasitics, no
junction areas, no mismatch):

```
python -m axtern.sizing study
python -m axtern.sizing study diode7_p4_d3 diode7_p4 diode7_p2 --edges-only --sensitivity
python -m axtern.sizing table
```

The study merges its runs into build/sizing/pti.json, and `table` prints the three tables of this
section. Each candidate is a subcircuit with the cell's ports (axtern/sizing.py).

- DC figures come from benches/pti/dc.sp at tt 1.80 V and ss 1.60 V, 25, 85 and 100 C. It is the
  levels-study deck with the cell's ports: a sweep in steps of VDD/2000 for the switching point,
  operating points at 0, VMID - 10%, VMID, VMID + 10% and VDD for the output and the VPWR current,
  and the output current held at VDD/2 with A at 0 (drive up) or VDD (drive down).
- Edges come from benches/pti/edge.sp at ss 1.60 V, 25 and 100 C. Each output drives one NTI input
  (the project's NTI from tech/levels.toml), one input of the same PTI and 5 fF. Inputs ramp in
  133 ps (80 ps from 20 to 80%). The delay runs from the input midpoint to the output crossing VDD/2,
  read by axtern/edge.py from the waveforms that ngspice writes (`wrdata`).
- The reference is the dual-rail literal, a minimum inverter (hvt 0.42/0.15 over nfet 0.42/0.15)
  driven by the project's NTI of AN. For the step of A from 2 to VMID, AN steps from 0 to VMID. For
  the step of A to VMID + 10%, AN steps to VMID - 10%, the same distance toward that literal's own
  switching point.
- "none" marks a step whose output never crossed VDD/2 within 2 us.

### Switching points

| candidate | devices (W/L um) | Vsw tt 25/85/100 C (V) | Vsw ss 25/85/100 C (V) | margin from VMID tt/ss (mV) | margin from level 2 tt/ss (mV) |
|---|---|---|---|---|---|
| diode3 | up 1/0.15, down 0.42/0.35, diode 0.42/0.35 | 1.159/1.210/1.223 | 1.009/1.055/1.066 | 174/112 | 397/374 |
| diode7_p042 | up 0.42/0.15, down 0.42/0.15, diode 0.42/0.15, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.175/1.200/1.207 | 1.056/1.076/1.080 | 190/159 | 413/360 |
| diode7_p1 | up 1/0.15, down 0.42/0.15, diode 0.42/0.15, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.206/1.247/1.258 | 1.090/1.129/1.139 | 221/193 | 362/301 |
| diode7_p2 | up 1/0.15 m=2, down 0.42/0.15, diode 0.42/0.15, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.229/1.276/1.288 | 1.108/1.151/1.162 | 244/211 | 332/278 |
| diode7_p2_skew | up 1/0.15 m=2, down 0.42/0.15, diode 0.42/0.15, mid_up 0.42/1, mid_down 1/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.240/1.293/1.308 | 1.114/1.160/1.172 | 255/217 | 312/268 |
| diode7_p4 | up 1/0.15 m=4, down 0.42/0.15, diode 0.42/0.15, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.251/1.305/1.318 | 1.124/1.172/1.184 | 266/227 | 302/256 |
| diode7_p4_d3 | up 1/0.15 m=4, down 0.5/0.15, diode 0.5/0.15 m=3, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.220/1.269/1.282 | 1.078/1.123/1.134 | 235/181 | 338/306 |
| diode7_p4_skew | up 1/0.15 m=4, down 0.42/0.15, diode 0.42/0.15, mid_up 0.42/1, mid_down 1/0.15, out_up 1/0.15, out_down 0.42/0.15 | 1.262/1.323/1.341 | 1.131/1.183/1.196 | 277/234 | 279/244 |
| ratioed | up 4/0.15, down_top 0.42/8, down_bottom 0.42/8 | 1.055/1.171/1.199 | 0.853/0.953/0.979 | 70/-44 | 421/461 |
| starved7 | up 0.42/0.15, down 0.42/0.15, starve 0.42/1, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 0.867/0.931/0.948 | 0.713/0.753/0.764 | -118/-184 | 672/676 |
| starved7_l4 | up 0.42/0.15, down 0.42/0.15, starve 0.42/4, mid_up 0.42/0.15, mid_down 0.42/0.15, out_up 1/0.15, out_down 0.42/0.15 | 0.936/1.031/1.055 | 0.732/0.793/0.811 | -49/-165 | 565/629 |

### Output levels, static current and drive

| candidate | corner | output at 0 / VMID - 10% / VMID / VMID + 10% / VDD (V) | I(VPWR) at the same inputs (nA) | drive up/down at VDD/2 (uA) |
|---|---|---|---|---|
| diode3 | tt 25 C | 1.800 / 1.800 / 1.800 / 1.799 / 0.093 | 9.2e-05 / 0.129 / 1.05 / 8.17 / 8.0e-04 | 109 / 4.87 |
| diode3 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.798 / 0.035 | 4.5e-03 / 1.73 / 8.79 / 42.6 / 6.7e-03 | 119 / 5.38 |
| diode3 | ss 25 C | 1.600 / 1.600 / 1.600 / 1.598 / 0.059 | 4.8e-05 / 0.0268 / 0.167 / 1.04 / 1.6e-04 | 61.2 / 0.986 |
| diode3 | ss 100 C | 1.600 / 1.600 / 1.600 / 1.598 / 0.008 | 2.3e-03 / 0.5 / 2.09 / 8.6 / 6.7e-04 | 71 / 1.51 |
| diode7_p042 | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 2.3e-03 / 0.025 / 0.243 / 2.53 / 6.5e-03 | 109 / 165 |
| diode7_p042 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 7.7e-03 / 0.564 / 3.62 / 22.7 / 0.032 | 119 / 150 |
| diode7_p042 | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 6.3e-04 / 1.1e-03 / 5.2e-03 / 0.0494 / 7.0e-04 | 61.2 / 95.7 |
| diode7_p042 | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 8.2e-04 / 0.0248 / 0.158 / 1.02 / 2.7e-03 | 71 / 87.3 |
| diode7_p1 | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 2.3e-03 / 0.025 / 0.243 / 2.53 / 5.3e-03 | 109 / 165 |
| diode7_p1 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 7.7e-03 / 0.564 / 3.62 / 22.7 / 0.055 | 119 / 150 |
| diode7_p1 | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 6.3e-04 / 1.1e-03 / 5.2e-03 / 0.0494 / 4.7e-04 | 61.2 / 95.7 |
| diode7_p1 | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 8.2e-04 / 0.0248 / 0.158 / 1.02 / 3.9e-03 | 71 / 87.3 |
| diode7_p2 | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 2.3e-03 / 0.025 / 0.243 / 2.53 / 7.8e-03 | 109 / 165 |
| diode7_p2 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 7.7e-03 / 0.564 / 3.62 / 22.7 / 0.0921 | 119 / 150 |
| diode7_p2 | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 6.3e-04 / 1.1e-03 / 5.2e-03 / 0.0494 / 6.9e-04 | 61.2 / 95.7 |
| diode7_p2 | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 8.2e-04 / 0.0248 / 0.158 / 1.02 / 6.6e-03 | 71 / 87.3 |
| diode7_p2_skew | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 7.5e-04 / 0.0234 / 0.242 / 2.53 / 0.0303 | 109 / 165 |
| diode7_p2_skew | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 4.6e-03 / 0.561 / 3.62 / 22.7 / 0.294 | 119 / 150 |
| diode7_p2_skew | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 1.8e-04 / 6.3e-04 / 4.8e-03 / 0.0489 / 8.0e-03 | 61.2 / 95.7 |
| diode7_p2_skew | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 3.1e-04 / 0.0243 / 0.157 / 1.02 / 0.0725 | 71 / 87.3 |
| diode7_p4 | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 2.3e-03 / 0.025 / 0.243 / 2.53 / 0.0119 | 109 / 165 |
| diode7_p4 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 7.7e-03 / 0.564 / 3.62 / 22.7 / 0.159 | 119 / 150 |
| diode7_p4 | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 6.3e-04 / 1.1e-03 / 5.2e-03 / 0.0494 / 1.1e-03 | 61.2 / 95.7 |
| diode7_p4 | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 8.2e-04 / 0.0248 / 0.158 / 1.02 / 0.0116 | 71 / 87.3 |
| diode7_p4_d3 | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 2.3e-03 / 0.0724 / 0.717 / 7.18 / 6.2e-03 | 109 / 165 |
| diode7_p4_d3 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 9.1e-03 / 1.52 / 9.48 / 57.4 / 0.0671 | 119 / 150 |
| diode7_p4_d3 | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 6.3e-04 / 5.9e-03 / 0.0459 / 0.393 / 6.1e-04 | 61.2 / 95.7 |
| diode7_p4_d3 | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 1.1e-03 / 0.188 / 1.04 / 5.73 / 3.6e-03 | 71 / 87.3 |
| diode7_p4_skew | tt 25 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 7.5e-04 / 0.0234 / 0.242 / 2.53 / 0.0478 | 109 / 165 |
| diode7_p4_skew | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 4.6e-03 / 0.561 / 3.62 / 22.7 / 0.501 | 119 / 150 |
| diode7_p4_skew | ss 25 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 1.8e-04 / 6.3e-04 / 4.8e-03 / 0.0489 / 0.0142 | 61.2 / 95.7 |
| diode7_p4_skew | ss 100 C | 1.600 / 1.600 / 1.600 / 1.600 / 0.000 | 3.1e-04 / 0.0243 / 0.157 / 1.02 / 0.124 | 71 / 87.3 |
| ratioed | tt 25 C | 1.800 / 1.800 / 1.799 / 1.761 / 0.000 | 2.4e-05 / 26.3 / 178 / 491 / 9.8e-04 | 450 / 3.42 |
| ratioed | tt 100 C | 1.800 / 1.800 / 1.799 / 1.795 / 0.000 | 4.6e-04 / 42.4 / 194 / 464 / 9.7e-03 | 470 / 2.64 |
| ratioed | ss 25 C | 1.600 / 1.600 / 1.595 / 0.104 / 0.000 | 2.0e-05 / 7.05 / 71.4 / 140 / 2.2e-04 | 263 / 2.14 |
| ratioed | ss 100 C | 1.600 / 1.600 / 1.599 / 1.580 / 0.000 | 3.0e-04 / 15.4 / 90.1 / 254 / 1.3e-03 | 305 / 1.71 |
| starved7 | tt 25 C | 1.800 / 1.800 / 1.800 / 0.000 / 0.000 | 2.3e-03 / 274 / 1417 / 450 / 3.8e-03 | 109 / 165 |
| starved7 | tt 100 C | 1.800 / 1.800 / 1.800 / 0.000 / 0.000 | 1.0e-02 / 579 / 1748 / 1960 / 0.0141 | 119 / 150 |
| starved7 | ss 25 C | 1.600 / 1.600 / 0.000 / 0.000 / 0.000 | 6.3e-04 / 17.2 / 132 / 10.1 / 8.8e-04 | 61.2 / 95.7 |
| starved7 | ss 100 C | 1.600 / 1.600 / 1.600 / 0.000 / 0.000 | 8.9e-04 / 86.6 / 516 / 110 / 1.5e-03 | 71 / 87.3 |
| starved7_l4 | tt 25 C | 1.800 / 1.800 / 1.800 / 0.000 / 0.000 | 2.3e-03 / 170 / 553 / 438 / 3.8e-03 | 109 / 165 |
| starved7_l4 | tt 100 C | 1.800 / 1.800 / 1.800 / 1.800 / 0.000 | 1.0e-02 / 297 / 645 / 806 / 0.0141 | 119 / 150 |
| starved7_l4 | ss 25 C | 1.600 / 1.600 / 0.000 / 0.000 / 0.000 | 6.3e-04 / 15.4 / 122 / 10 / 8.8e-04 | 61.2 / 95.7 |
| starved7_l4 | ss 100 C | 1.600 / 1.600 / 1.600 / 0.000 / 0.000 | 8.9e-04 / 62.8 / 242 / 109 / 1.5e-03 | 71 / 87.3 |

### Edges at ss

| candidate | VMID (V) | to VMID, 25/100 C (ns) | to VMID + 10%, 25/100 C (ns) | dual-rail to VMID, 25/100 C (ns) | dual-rail to VMID - 10%, 25/100 C (ns) | 0 to VDD, 25/100 C (ns) |
|---|---|---|---|---|---|---|
| diode3 | 0.737 | 28.3/4.78 | 361/30.2 | 1.51/1.16 | 18.6/7.62 | 8.46/5.85 |
| diode7_p042 | 0.737 | 11/2.38 | 143/16.2 | 1.48/1.13 | 18.5/7.56 | 8.04/2.84 |
| diode7_p1 | 0.737 | 3.91/0.878 | 40.9/4.03 | 1.5/1.15 | 18.6/7.6 | 8.79/3.11 |
| diode7_p2 | 0.737 | 2.42/0.622 | 23.3/2.44 | 1.54/1.19 | 18.7/7.67 | 10/3.57 |
| diode7_p2 | 0.695 | 1.46/0.5 | 12.2/1.58 | 2.47/1.64 | none/36.2 | 10/3.57 |
| diode7_p2 | 0.797 | 5.34/0.942 | 65.4/4.88 | 0.986/0.875 | 5.87/3.05 | 10/3.57 |
| diode7_p2_skew | 0.737 | 4.09/0.932 | 40.4/4.21 | 1.54/1.19 | 18.7/7.67 | 87.9/21.6 |
| diode7_p4 | 0.737 | 1.7/0.514 | 14.8/1.67 | 1.62/1.27 | 18.9/7.8 | 12.5/4.47 |
| diode7_p4 | 0.695 | 1.08/0.434 | 7.94/1.13 | 2.55/1.72 | none/36.8 | 12.5/4.47 |
| diode7_p4 | 0.797 | 3.58/0.724 | 40.4/3.19 | 1.07/0.954 | 5.97/3.13 | 12.5/4.47 |
| diode7_p4_d3 | 0.737 | 1.86/0.546 | 17.8/1.97 | 1.62/1.27 | 18.9/7.81 | 4.88/2 |
| diode7_p4_d3 | 0.695 | 1.16/0.45 | 9.29/1.29 | 2.55/1.72 | none/36.8 | 4.88/2 |
| diode7_p4_d3 | 0.797 | 4.04/0.795 | 50.5/3.91 | 1.07/0.958 | 5.97/3.13 | 4.88/2 |
| diode7_p4_skew | 0.737 | 2.49/0.656 | 23/2.52 | 1.62/1.27 | 18.9/7.8 | 94/23.3 |
| ratioed | 0.737 | 31.3/4.71 | none/37.3 | 2.17/1.79 | 20.3/8.52 | 27.6/40.5 |
| starved7 | 0.737 | none/3.72 | none/none | 1.48/1.13 | 18.5/7.57 | 2.17/1.52 |
| starved7_l4 | 0.737 | none/3.43 | none/none | 1.48/1.13 | 18.5/7.57 | 2.98/1.64 |

### Candidates

- ratioed is the planning PTI of the first landing (hvt 4/0.15 over two 0.42/8 nfets). It is 37
  sites or more, misses the margin from VMID at ss by 64 mV, and its output falls to 0.104 V with A
  at VMID + 10% at ss 25 C.
- diode3 is the diode stack alone. It meets both margins but its low output is soft (0.093 V at tt
  25 C) and its pull-down drive is 1 uA at ss 25 C. Its 2 to VMID + 10% edge takes 361 ns at ss 25 C.
- diode7 adds the two inverters. With the planning 0.42 um pull-up (diode7_p042) the edge to VMID +
  10% takes 143 ns at ss 25 C. A wider pull-up speeds that edge almost in proportion and raises the
  switching point by about 20 mV for each doubling, which the margin from level 2 can afford.
- Skewing the middle inverter low (the _skew candidates) made the edge slower, because its 1 um nfet
  loads the stage node more than the lower threshold gains. Its weak pfet also slows the edge from
  0 to VDD to 88 ns or more at ss 25 C.
- starved7 replaces the diode with an nfet gated from VMID. With a 0.42/1 or 0.42/4 starving device
  the output is already low with A at VMID at ss 25 C, so the switching point sits under VMID, and
  at ss 25 C the output never rises on a step to level 1. It would need a device as long as the
  ratioed PTI's, and its switching point follows VMID.

The first layout of diode7_p4 failed sign-off's logic check at ss 100 C. With A stepped from 0 to
VDD the output had not fallen 5.4 ns after the step, because a single 0.42 um diode carries little
current with the stage node near VDD/2, and the four pull-up drains load that node. diode7_p4_d3 has a
0.5 um input nfet and three 0.5 um diode fingers. Its edge from 0 to VDD is 4.88 ns at ss 25 C and
2.0 ns at ss 100 C against 12.5 and 4.47 ns for diode7_p4, and its switching point drops by 31 to
50 mV, which leaves 181 mV of margin from VMID at ss.

### Choice

We chose diode7_p4_d3 for axt_pti_1.

- Its margins at tt and ss over 25 to 100 C are 181 mV or more against the 20 mV rule, and its
  outputs are at the rails for every legal input.
- It draws at most 57 nA from VPWR with A at VMID + 10% (tt 100 C), against 464 nA for the ratioed
  PTI, and 1.04 nA at VMID at ss 100 C.
- Its edges from 2 to level 1 at ss 25 C are 1.86 ns to VMID and 17.8 ns to VMID + 10%, against
  1.62 and 18.9 ns for the dual-rail literal. The dual-rail literal is as slow on its own worst step,
  because AN at VMID - 10% is only 40 mV above the NTI's switching point.
- Its edge from 0 to 2 passes sign-off's logic check, which the single-diode form did not.
- The pull-up is the largest device. Six fingers would speed the 2 to 1 edge further but widen the
  cell and cost another 20 mV or so of margin from level 2.

The edge depends strongly on VMID, because the pull-up's gate sees VDD - VMID:

| ss VMID (V) | to VMID, 25/100 C (ns) | to VMID + 10%, 25/100 C (ns) | dual-rail to VMID - 10%, 25/100 C (ns) |
|---|---|---|---|
| 0.695 | 1.16/0.45 | 9.29/1.29 | none/36.8 |
| 0.737 | 1.86/0.546 | 17.8/1.97 | 18.9/7.81 |
| 0.797 | 4.04/0.795 | 50.5/3.91 | 5.97/3.13 |

At 0.695 V the dual-rail literal never switches at ss 25 C, because AN at VMID - 10% (0.535 V) lies
under the NTI's switching point (0.537 V).

### The edge row

The sign-off bench edge_pti runs `python -m axtern.edge axt_pti_1 --signoff` on the extracted cell at
every sign-off corner, at 25 and 100 C. It uses benches/pti/edge.sp with the extracted axt_pti_1 as
the device and as its PTI load, and prints:

| figure | meaning |
|---|---|
| vmid_ns | A from VDD to VMID |
| vmid_high_ns | A from VDD to VMID + 10% of VDD |
| ref_vmid_ns | dual-rail literal, AN from 0 to VMID |
| ref_vmid_low_ns | dual-rail literal, AN from 0 to VMID - 10% of VDD |
| rise_ns | A from 0 to VDD, output falling |
| fall_to_1_ns | the larger of vmid_ns and vmid_high_ns |
| worst_ratio | the larger of vmid_ns / ref_vmid_ns and vmid_high_ns / ref_vmid_low_ns |

The row pti_fall_to_1_ratio holds worst_ratio at 2 or less. The standalone PTI must never be more
than twice as slow as the literal that every dual-rail cell uses, on the same step from level 2 to
level 1. An absolute limit in ns would follow VMID, which is about to move. A step that never crosses
VDD/2 within 2 us fails the bench, and the steps that did cross are still printed.

tests/test_edge.py runs the deck once with an ideal switch into a 1 kohm, 100 fF RC in place of the
cell. The two falling-input steps agree with the hand calculation within 5 ps. On the rising input
the time step jumps across the ideal switch (from 1.075 to 1.116 ns), and the deck reads 100 ps
against 86 ps by hand. That case is kept as a strict expected failure.

### The levels-study deck

benches/levels/pti_diode.sp is the levels-study deck for the diode-stack PTI. It prints the same
figures as benches/levels/pti.sp (vsw, vsw_last, vout_*, idd_*, idrive_up, idrive_down), plus the
stage node's switching point (vsw_stage) and its level with A at VMID + 10% and at VDD. The drive is
taken at the held output, because VPWR also feeds the inner stages. The header gives every size as a
`.param`:

| parameters | device | axt_pti_1 |
|---|---|---|
| up_w, up_l, up_m | first-stage pull-up, pfet_01v8_hvt | 1, 0.15, 4 |
| down_w, down_l, down_m | input nfet | 0.5, 0.15, 1 |
| diode_w, diode_l, diode_m | diode-connected nfet | 0.5, 0.15, 3 |
| mid_up_w, mid_up_l, mid_up_m | middle inverter pfet_01v8_hvt | 0.42, 0.15, 1 |
| mid_down_w, mid_down_l, mid_down_m | middle inverter nfet | 0.42, 0.15, 1 |
| out_up_w, out_up_l, out_up_m | output inverter pfet_01v8_hvt | 1, 0.15, 1 |
| out_down_w, out_down_l, out_down_m | output inverter nfet | 0.42, 0.15, 1 |

tests/test_edge.py runs it once with these sizes at tt 25 C and holds its switching point within 2 mV
of benches/levels/pti_cell.sp on the cell's schematic netlist.

### After extraction

The switching points of the extracted cell come from `signoff extract signoff/axtern.toml axt_pti_1`
and then `python -m axtern.sizing extracted`, which runs benches/levels/pti_cell.sp on
build/extracted/axt_pti_1.spice. At tt and ss they agree with the schematic figures above to the
last digit shown there.

| corner | VDD (V) | Vsw 25/85/100 C (V) | margin from level 2 (mV) | margin from VMID (mV) |
|---|---|---|---|---|
| tt | 1.80 | 1.2200/1.2692/1.2816 | 338 | 235 at VMID 0.805 V |
| ss | 1.60 | 1.0780/1.1228/1.1340 | 306 | 181 at VMID 0.737 V |
| sf | 1.80 | 1.0871/1.1389/1.1520 | 468 | VMID not fixed |
| fs | 1.80 | 1.3630/1.4098/1.4216 | 198 | VMID not fixed |

At the skew corners a single VMID at 1.80 V can serve both literals. The review's finding R12 puts
the least VMID for the NTI at fs at 0.845 V, and this PTI at sf 25 C allows a VMID up to 0.887 V
(1.0871 V less 10% of VDD less 20 mV). The levels study places that VMID.

The extracted cell passes drc, abutment, lvs, pex, lef, original and logic in `signoff run
signoff/axtern.toml --only drc,abutment,lvs,pex,lef,original,logic`. The edge bench was run on it
with `signoff sim signoff/axtern.toml edge_pti --corner tt` and `--corner ss` (and `--corner ss --at
temp=25` for the log), at the VMIDs that tech/levels.toml holds now (tt 0.8199 V, ss 0.6948 V):

| corner | vmid_ns | vmid_high_ns | ref_vmid_ns | ref_vmid_low_ns | rise_ns | worst_ratio |
|---|---|---|---|---|---|---|
| tt 25 C | 0.450 | 1.88 | 0.692 | 3.25 | 1.10 | 0.651 |
| tt 100 C | 0.316 | 0.560 | 0.646 | 1.97 | 0.809 | 0.489 |
| ss 25 C | 1.82 | 15.5 | 2.58 | none | 8.18 | fails |
| ss 100 C | 0.643 | 2.09 | 1.74 | 37.8 | 3.27 | 0.369 |

At ss 25 C the dual-rail literal never switches, because AN at VMID - 10% (0.535 V) lies under the
NTI's switching point (0.537 V). That is the NTI margin that the present ss VMID misses, so the row
fails there until VMID is re-fixed. The PTI's own steps cross at every corner.

### Not run

- The sf and fs corners beyond the extracted cell's switching point, and a VMID for them.
- Mismatch, and any temperature other than 25, 85 and 100 C.
- The study's DC figures on the extracted cell. Only the switching point (pti_cell.sp) and the edges
  (edge_pti) were run after extraction.
- The edges at tt in the study, and the step from 1 to 2.

## AND/NAND (study S3)

axt_and2n_1 gives Y = min(A, B) and YN = 2 - min(A, B) from the dual-rail pairs A/AN and B/BN. It
follows eq. 14 and Fig. 3(c) of "A General Method in the Synthesis of Ternary Double Pass Transistor
Circuits" (section 4), with its complement for YN, and every literal inside the cell is an NTI:

- na = NTI(A) and nbn = NTI(BN), each an hvt pull-up over a two-finger nfet as in axt_nti_1.
- pa = NOT na, which equals PTI(AN), and pb = NOT nbn, which equals PTI(B).
- Y is pulled to VGND by two nfets in series, on na and pb. A reaches Y through a pfet on pb with an
  nfet partner on nbn. B reaches Y through two nfets in series on pb and pa, with two pfet partners on
  nbn and na.
- YN is pulled to VPWR by two hvt pfets in series, on pa and nbn. AN reaches YN through an nfet on nbn
  with a pfet partner on pb. BN reaches YN through two pfets in series on na and nbn, with two nfet
  partners on pa and pb.

Every partner is gated from a binary literal, never from a ternary rail (review finding R8). The cell
is 29 sites (13.34 x 2.72 um) with no taps of its own, and it has 24 devices or 26 transistors.

Each output conducts through exactly one path at every input vector (review finding R15). The first
cell pulled Y down on na alone, so at (0, 2) Y had both the pull-down and the pass pair from A, and
YN likewise had its pull-up and the pass pair from AN. That cell passed its own truth bench, but a
second copy driven on A/AN from its Y/YN held A at 0.394 V (tt) after a step from 0 to 1, under the
NTI's switching point. The series nfet M23 on pb and the series hvt pfet M24 on nbn remove the second
path. They share diffusion with the devices they extend (nodes ydn and ynup), and the cell keeps its
29 sites: M9 and M23 sit beside the literals of A and reach Y on met2, and M24 sits at the VPWR end
of the NAND's pull-up.

### Bench

The deck benches/and2n/vectors.sp (written by `python benches/and2n/sizing.py deck`) drives all nine
vectors. Each vector is entered three times, from the vectors (0, 0), (1, 1) and (2, 2), so every
output reaches its level from both neighbouring levels. A preset is held for 15 ns and the vector for
30 ns, and inputs switch in 80 ps. Each output drives one NTI input, the source of a transmission pair
that is on (nfet 1.5/0.15, hvt pfet 2/0.15, into 1 fF) and 5 fF.

`build/venv/bin/python benches/and2n/sizing.py ATTEMPT` runs the deck at the points below, two ngspice
processes at a time, and prints the results that the tables here quote. With `--netlist FILE` it runs
a netlist in place of a study attempt.

| point | process | VDD (V) | temperature | VMID (V) |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 C | 0.805 |
| ss25, ss100 | ss | 1.60 | 25 C, 100 C | 0.737 |
| ss25_low, ss100_low | ss | 1.60 | 25 C, 100 C | 0.695 |
| ss25_high, ss100_high | ss | 1.60 | 25 C, 100 C | 0.797 |

An output is judged at the end of its 30 ns hold, against 0, VMID or VDD. The swing rule asks for
every settled output within 10% of VDD. A 2 -> 1 edge (Y or YN pulled from VDD down to VMID) is timed
from the midpoint of the input step to the moment the output last enters VMID +- 10% of VDD. An edge
that never enters that band misses the rule. The bench also averages the VMID current over the last
nanosecond of each hold, and every attempt below drew less than 1 nA from VMID there.

### Attempts toward 16

The locked row and2n_transistors holds the count at 16, the figure of the synthesis paper's Table 3
(review finding R9). We tried each smaller network below with the literals unchanged. The swing column
for ss is the worst of the six ss points, and the edge column is the slowest 2 -> 1 edge at ss 25 C
with VMID at 0.737 V. Every figure is from `python benches/and2n/sizing.py ATTEMPT`, and the printed
runs of paper, no_partners_b and no_y_b_p are kept as doc/attempts/and2n_ATTEMPT.txt, the records of
the locked row.

| attempt | pass devices | transistors | worst swing tt | worst swing ss | slowest 2 -> 1 at ss 25 C | swing rule |
|---|---|---|---|---|---|---|
| paper | single devices as in Fig. 3(c), nfet 0.6, pfet 0.9 | 18 | 44.89% | 50.90% | 2 of 6 never settle | missed |
| paper_wide | single devices, nfet 1.5, pfet 2 | 18 | 45.83% | 51.78% | 28.32 ns | missed |
| no_partners_b | pairs only on the A and AN paths, nfet 1.5, pfet 2 | 20 | 45.01% | 50.94% | 29.07 ns | missed |
| narrow_no_y_b_p | pfet partners of the B path to Y dropped, nfet 0.6, pfet 0.9 | 22 | 0.00% | 39.86% | 29.52 ns | missed |
| no_y_b_p | pfet partners of the B path to Y dropped, nfet 1.5, pfet 2 | 22 | 0.00% | 9.91% | 10.62 ns | met, with 0.09% to spare |
| full | every path that carries VMID a transmission pair, nfet 1.5, pfet 2 | 24 | 0.00% | 0.02% | 6.44 ns | met |
| narrow | every path that carries VMID a transmission pair, nfet 0.6, pfet 0.9 | 24 | 0.00% | 2.77% | 9.82 ns | met |

The bench builds Y from the pass network of the evaluator (tdpl.AND2N) and YN as its complement, so
the series pairs on the BN path to YN are gated from pb and nbn at the YN end, as in the drawn cell.
The bench wrote the NAND out by hand before, with the gates of that path the other way round and the
devices in another order, and the swing figures of the table then differed from these by up to 0.4%
of VDD.

The count includes the two NTI pull-downs at two fingers each, so the paper's own network comes to 18
here. It fails as the planning sweep found. An hvt pfet cannot pass VMID up to YN, because its
gate-source voltage is then only VMID, which is below its threshold. That leaves YN 0.7 to 0.8 V short
for (2, 1) entered from (2, 2). Dropping the pfet partners of the B path to Y leaves two series nfets
to pull Y from VDD down to VMID. At ss 25 C with VMID at 0.797 V this took 29.76 ns with wide devices,
and with narrow ones one edge never settled. We did not accept no_y_b_p, because it meets the rule
only at the end of the 30 ns hold, with 0.09% to spare. The full network at 24 transistors is the
smallest that meets the rule with margin, so the count row stays open. No attempt reached 16.

### Chosen sizes

We chose the narrow sizes. Every device then fits the row as one finger (nfets up to 0.6 um, pfets
up to 0.9 um). The wide sizes would need two or three fingers a device, and we found no room for them
in 29 sites beside the two 2 um NTI pull-ups. The NTIs are kept as in tech/levels.toml.

| devices | role | model | W/L (um) |
|---|---|---|---|
| M1, M5 | NTI pull-ups of A and BN | pfet_01v8_hvt | 0.42/2 |
| M2, M6 | NTI pull-downs | nfet_01v8 | 2 x 0.5/0.35 |
| M3, M7 | pull-ups of pa and pb | pfet_01v8_hvt | 0.9/0.15 |
| M4, M8 | pull-downs of pa and pb | nfet_01v8 | 0.42/0.15 |
| M9, M23 | Y to VGND in series, on na and pb | nfet_01v8 | 0.6/0.15 |
| M10, M11 | A to Y on pb (pfet) and nbn (nfet) | both | 0.9/0.15, 0.6/0.15 |
| M12, M13 | B to Y, nfets on pb and pa | nfet_01v8 | 0.6/0.15 |
| M14, M15 | B to Y, pfets on nbn and na | pfet_01v8_hvt | 0.9/0.15 |
| M16, M24 | YN to VPWR in series, on pa and nbn | pfet_01v8_hvt | 0.9/0.15 |
| M17, M18 | AN to YN on nbn (nfet) and pb (pfet) | both | 0.6/0.15, 0.9/0.15 |
| M19, M20 | BN to YN, pfets on na and nbn | pfet_01v8_hvt | 0.9/0.15 |
| M21, M22 | BN to YN, nfets on pa and pb | nfet_01v8 | 0.6/0.15 |

M23 and M24 take the widths of the devices they extend, which are the widest single fingers the row
allows. In each pair the device on the literal of A sits at the output and the device on the literal
of B at the rail, so the node between them already sits at the rail when A switches. We compared the
new cell with the first one in its truth bench (`signoff run signoff/axtern.toml --only spec`) and in
the Liberty tables that `make cells` writes, taking the largest entry of each delay table:

| figure | first cell | with M23 and M24 |
|---|---|---|
| worst swing error, truth_and2n (tt, ss) | 2.3e-6, 1.3e-5 % | 4.2e-6, 1.25e-5 % |
| worst static current, truth_and2n (tt, ss) | 0.0727, 0.0343 uA | 0.0727, 0.0343 uA |
| A or AN to YN rise, worst (tt, ss) | 3.88, 5.99 ns | 4.87, 7.43 ns |
| B or BN to Y rise, worst (tt, ss) | 3.30, 5.47 ns | 3.59, 6.01 ns |
| A or AN to Y fall, worst (tt, ss) | 3.61, 5.79 ns | 3.91, 6.33 ns |
| A rise capacitance (tt, ss) | 35.2, 25.3 fF | 15.4, 14.5 fF |

Every other delay table moved by 6% or less. The rise of YN from A, which the two series pfets carry,
grew most. A second finger for either pfet would need a column that the row does not have.
The rise capacitance of A fell, because A 0 -> 1 with B at 2 no longer drives Y
against the pull-down while the NTI of A switches.

### 2 -> 1 edges at ss 25 C

The schematic was run with `sizing.py schematic --netlist build/cells/axt_and2n_1.spice`. The drawn
cell was run with `sizing.py extracted --netlist build/extracted/axt_and2n_1.spice`, on the netlist that
`signoff extract signoff/axtern.toml axt_and2n_1` writes. Times are in ns.

| output, from -> vector | schematic, VMID 0.737 | extracted, VMID 0.695 | extracted, VMID 0.737 | extracted, VMID 0.797 |
|---|---|---|---|---|
| YN, (0, 0) -> (1, 1) | 9.72 | 13.26 | 12.42 | 12.16 |
| YN, (0, 0) -> (1, 2) | 5.39 | 12.50 | 9.50 | 10.35 |
| YN, (0, 0) -> (2, 1) | 7.66 | 5.97 | 8.72 | 10.52 |
| Y, (2, 2) -> (1, 1) | 2.47 | 0.67 | 7.22 | 8.32 |
| Y, (2, 2) -> (1, 2) | 3.01 | 2.76 | 4.07 | 4.97 |
| Y, (2, 2) -> (2, 1) | 10.16 | 15.96 | 13.97 | 13.12 |

The two slowest edges are those where a literal input moves from 0 or 2 to VMID and its NTI must
switch with only VMID on the nfet gate. They are slower with the lower VMID, unlike the two series
pairs of review finding R13. The edge of YN for (2, 1), which the two series pairs carry, is slower
with the higher VMID, as R13 found. The slowest extracted edge at ss 25 C is 3.8 ns slower than the
schematic's (13.97 against 10.16 ns). At ss 100 C the slowest extracted edge is 8.89 ns, and at tt it
is 4.73 ns. The first cell, without M23 and M24, gave 12.96, 8.19 and 4.33 ns in the same runs. Y
now also carries its met2 route to M9, which adds to the load on every edge of Y.

After extraction every settled output still meets the swing rule. The worst is Y for (2, 1) entered
from (2, 2) at ss 25 C with VMID at 0.797 V, 4.29% of VDD from its level after 30 ns, because that
edge still has a slow tail.

### Hold time

The same runs print the worst distance of any output from its level at shorter times after the input
step, in % of VDD. A truth bench must hold each vector for at least 20 ns to meet the swing rule at
ss 25 C, which leaves 2.8% of VDD to spare. At 15 ns the low VMID misses it (12.75%). At tt every
output is settled after 10 ns.

| point | VMID (V) | 10 ns | 15 ns | 20 ns | 30 ns |
|---|---|---|---|---|---|
| ss25_low | 0.695 | 35.39 | 12.75 | 2.13 | 0.01 |
| ss25 | 0.737 | 15.53 | 8.91 | 4.01 | 0.21 |
| ss25_high | 0.797 | 13.23 | 9.14 | 7.21 | 4.29 |
| ss100_low | 0.695 | 7.21 | 0.04 | 0.00 | 0.00 |
| ss100 | 0.737 | 8.69 | 0.29 | 0.01 | 0.00 |
| ss100_high | 0.797 | 9.04 | 0.90 | 0.20 | 0.01 |

These figures are for the extracted cell (`sizing.py extracted --netlist build/extracted/axt_and2n_1.spice`).

### Transistor count

`build/venv/bin/python -m axtern.count axt_and2n_1` reads build/cells/axt_and2n_1.spice, follows
calls into subcircuits of the same file, multiplies by m and prints `transistors = 26`. Sign-off runs
it as the bench count_and2n, which also counts the extracted netlist (`drawn_transistors = 26`). The
locked row and2n_transistors (at most 16) fails on it and stays on signoff/pending.

## Cycling x (+) 1 (study S3)

axt_cyc1_1 gives Y = x (+) 1 and YN = 2 - Y from the dual-rail pair A/AN, after eq. 8 and Table 2 of
"A General Method in the Synthesis of Ternary Double Pass Transistor Circuits" (sections 3 and 4).
Every literal is an NTI or its inverse:

- n0 = NTI(A), 2 only at A = 0, and n2 = NTI(AN), 2 only at A = 2, each as in axt_nti_1.
- p0 = NOT n0 and p2 = NOT n2.
- Y takes VMID through a pair on n0/p0 at A = 0, VPWR through two pfets in series on n0 and n2 at
  A = 1, and VGND through an nfet on n2 at A = 2.
- YN is the complement: VMID through a second n0/p0 pair, VGND through two nfets on p0 and p2, and
  VPWR through a pfet on p2.

Eq. 8 passes x itself to the output at A = 2. We pass the rail instead, so both outputs restore and
every path has a binary literal on its gates. Each output has one conducting path at every input.

The two pairs that pass VMID are split columns: their pfet halves share poly above the p-row and
their nfet halves share poly below the n-row, so each pair needs one poly contact. That leaves room
for only 0.6 um pfets and 0.5 um nfets in the pairs. The cell is 25 sites (11.5 x 2.72 um) and has 18
transistors (20 with the NTI pull-downs at two fingers).

| devices | role | model | W/L (um) |
|---|---|---|---|
| M1, M5 | NTI pull-ups of A and AN | pfet_01v8_hvt | 0.42/2 |
| M2, M6 | NTI pull-downs | nfet_01v8 | 2 x 0.5/0.35 |
| M3, M7, M4, M8 | inverters to p0 and p2 | pfet_01v8_hvt, nfet_01v8 | 0.9/0.15, 0.42/0.15 |
| M9, M10 | VMID to Y on n0 (nfet) and p0 (pfet) | both | 0.5/0.15, 0.6/0.15 |
| M11, M12 | Y to VPWR on n0 and n2 | pfet_01v8_hvt | 0.9/0.15 |
| M13 | Y to VGND on n2 | nfet_01v8 | 0.6/0.15 |
| M14, M15 | VMID to YN on n0 (nfet) and p0 (pfet) | both | 0.5/0.15, 0.6/0.15 |
| M16, M17 | YN to VGND on p0 and p2 | nfet_01v8 | 0.6/0.15 |
| M18 | YN to VPWR on p2 | pfet_01v8_hvt | 0.9/0.15 |

### Worst-pair delays

From the Liberty files at the grid centre (input slew 122 ps, load 9.5 fF), each the worst over the
level pairs (`make cells`):

| arc | tt rise | tt fall | ss rise | ss fall | worst pair |
|---|---|---|---|---|---|
| A to Y | 1.17 ns | 2.33 ns | 2.32 ns | 4.21 ns | rise A 2->1, fall A 1->0 |
| A to YN | 2.59 ns | 1.05 ns | 4.72 ns | 2.10 ns | rise A 1->0, fall A 2->1 |

Each worst pair is a step to or from level 1 on A, where one NTI has VMID on its gate and its L = 2
pull-up must bring n0 or n2 to VDD.

The cell is not monotone. On a step of A from 0 to 2, A passes level 1, where Y is 2. While NTI(AN)
is still low, Y rises toward VDD before it falls to 0 (about 2 ns at tt), and YN dips toward 0. The
characteriser therefore holds the end of each window to the target level rather than to the distance
moved, and the Liberty delay of that step is taken after the visit.

### 2 -> 1 edges and swing

`build/venv/bin/python benches/edges/edges.py axt_cyc1_1` steps A on the extracted cell, with each output loaded by
one axt_nti_1 input and 5 fF, and times each output from the midpoint of the 80 ps input ramp to its
last crossing into 10% of VDD around its level. VMID is 0.8048 V at tt and 0.7369 V at ss.

| step | tt 25 C | ss 25 C | ss 100 C |
|---|---|---|---|
| Y 2 -> 1, A 1 -> 0 | 3.70 ns | 10.70 ns | 6.79 ns |
| YN 2 -> 1, A 2 -> 0 | 0.21 ns | 0.31 ns | 0.33 ns |
| Y 1 -> 0, A 0 -> 2 | 2.36 ns | 4.56 ns | 4.30 ns |
| YN 1 -> 2, A 0 -> 2 | 2.46 ns | 4.86 ns | 4.50 ns |

The slow edge is Y from 2 to 1 when A falls from VMID to 0. The pair that brings Y to VMID opens only
once n0 has risen, and n0 rises through the NTI's weak pull-up, slowest at ss 25 C as in the AND/NAND.
YN from 2 to 1 on A 2 -> 0 is fast, because n0 leaves 0 at the start of the ramp.

The truth bench (`signoff run signoff/axtern.toml --only spec`, truth_cyc1) settles every output within
5.1e-7 % of VDD at tt and 6.3e-6 % at ss, against the limit of 10%, with a worst static current of
0.073 uA (tt) and 0.034 uA (ss), drawn at A = 1 where both NTIs see VMID.

## OR/NOR (study S3)

axt_or2n_1 gives Y = max(A, B) and YN = 2 - max(A, B). Its network is the dual of the AND/NAND with
one path per output, by the duality rules of "A General Method in the Synthesis of Ternary Double
Pass Transistor Circuits" (section 4): nfets and pfets swap, levels 0 and 2 swap, and NTI and PTI
literals swap. Each PTI is then drawn as the inverse of an NTI of the partner rail:

- pa = NTI(AN), 2 only at A = 2, and na = NOT pa, which equals PTI(A).
- pb = NTI(B), 2 only at B = 0, and nbn = NOT pb, which equals PTI(BN).
- Y is pulled to VPWR through two pfets in series on na and pb (A = 2 and B above 0). A reaches Y
  through an nfet on pb with a pfet partner on nbn (B = 0). B reaches Y through nfets on nbn and na
  with pfet partners on pb and pa.
- YN is pulled to VGND through two nfets in series on pa and nbn. AN and BN reach YN through the
  same pairs as A and B reach Y.

The evaluator builds the network as `nti_only(dual(...))` of the one-path AND/NAND, and a test holds the
schematic's devices and connections to it. Each output has one conducting path at every input.

The 24 devices did not fit the 29 sites of a tapless cell in the arrangements we worked through,
because the four literal nets and the four inputs cross between the OR and NOR devices and the two
literal blocks. The cell is 41 sites wide (18.86 x 2.72 um) and carries its own taps. From left to right it holds the OR
devices, the literals of B, a region where pa and na change places with pb and nbn on the met2 tracks,
the tap column, the literals of AN and the NOR devices.

| devices | role | model | W/L (um) |
|---|---|---|---|
| M1, M5 | NTI pull-ups of AN and B | pfet_01v8_hvt | 0.42/2 |
| M2, M6 | NTI pull-downs | nfet_01v8 | 2 x 0.5/0.35 |
| M3, M7, M4, M8 | inverters to na and nbn | pfet_01v8_hvt, nfet_01v8 | 0.9/0.15, 0.42/0.15 |
| M9, M23 | Y to VPWR on na and pb | pfet_01v8_hvt | 0.9/0.15 |
| M10, M11 | A to Y on pb (nfet) and nbn (pfet) | both | 0.6/0.15, 0.9/0.15 |
| M12, M13 | B to Y, pfets on pb and pa | pfet_01v8_hvt | 0.9/0.15 |
| M14, M15 | B to Y, nfets on nbn and na | nfet_01v8 | 0.6/0.15 |
| M16, M24 | YN to VGND on pa and nbn | nfet_01v8 | 0.6/0.15 |
| M17, M18 | AN to YN on nbn (pfet) and pb (nfet) | both | 0.9/0.15, 0.6/0.15 |
| M19, M20 | BN to YN, nfets on na and nbn | nfet_01v8 | 0.6/0.15 |
| M21, M22 | BN to YN, pfets on pa and pb | pfet_01v8_hvt | 0.9/0.15 |

### Worst-pair delays

From the Liberty files at the grid centre (input slew 122 ps, load 9.5 fF), each the worst over the
level pairs and side levels (`make cells`):

| arc | tt rise | tt fall | ss rise | ss fall | worst pair, rise and fall |
|---|---|---|---|---|---|
| A to Y | 3.18 ns | 1.84 ns | 5.88 ns | 3.88 ns | A 0->2 with B at 1, A 2->1 with B at 1 |
| A to YN | 1.51 ns | 2.74 ns | 3.09 ns | 5.02 ns | A 2->1 with B at 1, A 0->2 with B at 1 |
| B to Y | 1.60 ns | 0.27 ns | 3.27 ns | 0.49 ns | B 0->1 with A at 0, B 2->1 with A at 0 |
| B to YN | 0.18 ns | 1.84 ns | 0.25 ns | 3.88 ns | B 1->0 with A at 0, B 0->1 with A at 0 |

The slow arcs wait for NTI(AN) or NTI(B) to rise through their L = 2 pull-ups: A to Y rises only once
pa has risen and na fallen, so that the two series pfets to VPWR conduct.

### 2 -> 1 edges and swing

`build/venv/bin/python benches/edges/edges.py axt_or2n_1` steps each input on the extracted cell with
the other input held, loads each output with one axt_nti_1 input and 5 fF, and times each output to
its last crossing into 10% of VDD around its level. The 2 -> 1 edges (review finding R13) are:

| edge | tt 25 C | ss 25 C | ss 100 C |
|---|---|---|---|
| Y 2 -> 1, A 2 -> 1 with B at 1 | 2.56 ns | 12.97 ns | 6.13 ns |
| YN 2 -> 1, B 0 -> 1 with A at 0 | 2.49 ns | 12.48 ns | 5.93 ns |
| Y 2 -> 1, A 2 -> 0 with B at 1 | 1.19 ns | 7.90 ns | 3.00 ns |
| Y 2 -> 1, B 2 -> 1 with A at 0 | 1.02 ns | 7.64 ns | 2.75 ns |
| Y 2 -> 1, B 2 -> 1 with A at 1 | 1.01 ns | 7.61 ns | 2.74 ns |
| Y 2 -> 1, A 2 -> 1 with B at 0 | 0.34 ns | 3.15 ns | 0.98 ns |
| YN 2 -> 1, A 0 -> 1 with B at 0 | 0.37 ns | 2.83 ns | 1.03 ns |
| Y 2 -> 1, B 2 -> 0 with A at 1 | 0.10 ns | 0.14 ns | 0.15 ns |

Every output settles within the 40 ns run. The slowest 2 -> 1 edges, 13.0 and 12.5 ns at ss 25 C,
are close to the slowest extracted edge of the AND/NAND on its own bench (12.96 ns), and they are also
the slowest edges of any kind in this run.

The truth bench (`signoff run signoff/axtern.toml --only spec`, truth_or2n) settles every output within
7.2e-6 % of VDD at tt and 1.9e-5 % at ss, with a worst static current of 0.073 uA (tt) and 0.034 uA
(ss), drawn at A = B = 1 where both NTIs see VMID.

## Mod-3 multiplier (study S3)

axt_mul3_1 gives Y = A B mod 3 and YN = 2 - Y from the dual-rail pairs A/AN and B/BN. It keeps the
function of eq. 16 and Fig. 4(b) of "A General Method in the Synthesis of Ternary Double Pass Transistor
Circuits" (section 4), but only A/AN is passed and B/BN drives literals only. In the lane A is X and B is
the shared K.

Every term holds a literal of B, so exactly one term of each output conducts at every vector (review
findings R15 and R16). At B = 0 and B = 1 the output is 0 and A. At B = 2 it is 2A mod 3, which maps
0, 1, 2 to 0, 2, 1. That is not AN (2 - A maps 1 to 1), so it is no pass of either rail, and the three
levels come from the supplies under the literals of A. The cell therefore needs literals of both
inputs, as eq. 16 does.

| output | B = 0 | B = 1 | B = 2, A = 0 | B = 2, A = 1 | B = 2, A = 2 |
|---|---|---|---|---|---|
| Y | VGND, nfet on nb | A, two series pairs (nfets on pb and pbn, pfets on nb and nbn) | VGND, nfets on nbn and na | VPWR, pfets on pbn, na and nan | VMID, pairs on nbn/pbn and nan/pan |
| YN | VPWR, pfet on pb | AN, two series pairs as for Y | VPWR, pfets on pbn and pa | VGND, nfets on nbn, pa and pan | VMID, pairs as for Y |

The literals are na = NTI(A), nan = NTI(AN), nb = NTI(B) and nbn = NTI(BN), with their inverses pa,
pan, pb and pbn. Every transmission partner is gated from a binary literal (R8). The evaluator holds the
network as axtern.tdpl.MUL3, and its tests check the product table, the single conducting term and
YN as the complement network of Y. Eq. 16 read as a network (MUL3_EQ16) gives Y two conducting terms
at (0, 0), (0, 1), (1, 0) and (1, 1), and the evaluator refuses it at (0, 0).

Pass devices are sized as in axt_and2n_1 (nfets 0.6/0.15, hvt pfets 0.9/0.15). Each literal is the library
literal, an NTI (hvt pull-up 0.42/2 over two nfet fingers of 0.5/0.35) and one minimum inverter. The
schematic holds 48 transistors, 28 pass devices and 20 in the literals. The evaluator counts 44, because
it takes each NTI pull-down as one device. The cell has its own taps, so its bodies are on VPWR and VGND
and it has no VPB or VNB pin.

### Literal speed

The weak node of an NTI pulls up through a long hvt pfet, so its rise is slow, and inside a cell it
drives several pass gates. We tried taking each literal and its inverse after one inverter, so that
the weak node drives that inverter only, and then a shorter pull-up over twice the pull-down.

`build/venv/bin/python benches/literals/speed.py CELL VARIANT --netlist NETLIST` rewrites the literal
stages of a schematic netlist and runs, on the schematic devices:

- the characteriser at one grid point (50 ps input slew, 5 fF load), worst delay over every level pair
  and arc, at tt and ss;
- axtern.fall at ss 25 C, the slowest step of an output from level 2 into VMID +- 10% of VDD;
- a DC sweep of one literal's input for the weak node's switching point at tt 25 C and ss 25 and
  100 C, with the margin under VMID less 10% of VDD;
- the truth bench at tt and ss, for the swing rule and the worst static current.

The inputs were benches/literals/axt_mul3_1_library_literals.spice, the mul3 schematic before the
change, and benches/literals/axt_and2n_1.spice, the AND/NAND schematic with one path per output.
Gate area is the sum of W x L over every device.

| cell, variant | transistors | gate area (um2) | worst-pair delay ss (ns) | tt (ns) | slowest 2 -> 1 at ss 25 C (ns) | margin tt / ss 25 C / ss 100 C (mV) | static tt / ss (uA) |
|---|---|---|---|---|---|---|---|
| mul3, library literals | 48 | 8.702 | 3.608 | 2.018 | 9.608 | 40.0 / 39.9 / 48.0 | 0.145 / 0.069 |
| mul3, buffered | 56 | 9.494 | 2.055 | 1.170 | 8.123 | 40.0 / 39.9 / 48.0 | 0.145 / 0.069 |
| mul3, buffered, pull-up 0.42/1 over 4 x 0.5/0.35 | 64 | 9.214 | 1.376 | 0.825 | 7.508 | 40.9 / 45.7 / 51.6 | 0.257 / 0.111 |
| and2n, as drawn | 26 | 4.576 | 2.637 | 1.432 | 7.955 | 40.0 / 39.9 / 48.0 | 0.073 / 0.034 |
| and2n, buffered | 30 | 4.972 | 1.831 | 1.023 | 6.747 | 40.0 / 39.9 / 48.0 | 0.073 / 0.034 |
| and2n, buffered, pull-up 0.42/1 over 4 x 0.5/0.35 | 34 | 4.832 | 1.148 | 0.674 | 6.135 | 40.9 / 45.7 / 51.6 | 0.128 / 0.055 |

Every variant met the swing rule with no wrong vector at tt and ss. The slowest arc of mul3 with library
literals was B to YN rising for B 1 -> 2 at A = 2, and with buffered literals A to YN rising for
A 2 -> 0 at B = 2. The worst static current is drawn with an input at level 1, through the weak stage.

Buffering alone cut the worst-pair delay of mul3 at ss by 43% for 8 more transistors and left the
switching point where it was. The shorter pull-up cut it by 62% in all, and it raised the margins at tt and ss,
because four pull-down fingers more than make up for the stronger pull-up. Its price is 16 transistors
over the library literals and about 1.8 times the static current at a level-1 input, still a quarter
of the 1 uA that the truth benches allow. The study adopted it for axt_mul3_1.

That form was not drawn, because it does not fit the row. With 64 transistors it was estimated at about
29 um (63 sites), and a cell with its own taps may be at most 27.14 um (59 sites) wide, which is what
the block's tap columns leave in an inner row. The library literals already fill 59 sites when placed
(see Floor plan). axt_mul3_1 therefore keeps the library literals, the first row of the table, and gives
up the study's gains. This is a listed miss of the literal study, with these figures from the table:

| figure | library literals (schematic) | adopted, not drawn |
|---|---|---|
| transistors | 48 | 64 |
| worst-pair delay, ss / tt (ns) | 3.608 / 2.018 | 1.376 / 0.825 |
| slowest 2 -> 1 at ss 25 C (ns) | 9.608 | 7.508 |
| literal margin, tt / ss 25 C / ss 100 C (mV) | 40.0 / 39.9 / 48.0 | 40.9 / 45.7 / 51.6 |
| worst static current, tt / ss (uA) | 0.145 / 0.069 | 0.257 / 0.111 |

For axt_and2n_1 the same change would cut the worst-pair delay at ss from 2.64 to 1.15 ns (A to YN
rising for A 2 -> 0 at B = 1 in every variant) for 8 more transistors. We report it as that cell's
candidate and did not change its schematic.

The switching points of the library literals match tech/levels.toml to 0.2 mV (0.5848, 0.5369 and
0.5287 V there), which checks the sweep.

`speed.py axt_mul3_1 drawn --netlist NETLIST --margins` repeats the sweep on the adopted literal at
every corner and temperature of tech/levels.toml, each with its own VMID. The margin under VMID less 10%
of VDD must be at least 20 mV. The table below was run on the buffered schematic, before it was given up.

| corner | 25 C (mV) | 85 C (mV) | 100 C (mV) |
|---|---|---|---|
| tt | 40.9 | 54.7 | 58.1 |
| ss | 45.7 | 50.1 | 51.6 |
| ff | 38.0 | 56.4 | 60.7 |
| sf | 43.2 | 57.1 | 60.6 |
| fs | 38.2 | 52.2 | 55.7 |

The library NTI has 40.0 mV at ff and fs 25 C, so the shorter pull-up gives up 2 mV there.

### Schematic figures

The schematic with library literals, netlisted by xschem (build/cells/axt_mul3_1.spice), was run with
the truth deck (axtern.truth.simulate at tt and ss) and axtern.fall. Its devices are those of the
study's library-literal netlist, so the worst-pair delay is the study's.

| figure | tt | ss |
|---|---|---|
| wrong vectors | 0 | 0 |
| worst swing error | 7.5e-6 % | 6.3e-5 % |
| worst static current | 0.145 uA | 0.069 uA |
| worst-pair delay, 50 ps and 5 fF | 2.018 ns | 3.608 ns |

The 2 -> 1 output steps at ss 25 C, each output loaded by an NTI and 5 fF and each input stepped by an
ideal 80 ps ramp, come from `build/venv/bin/python -m axtern.fall axt_mul3_1 --corner ss --temp 25
--netlist build/cells/axt_mul3_1.spice`:

| output and step | to VMID +- 10% of VDD (ns) |
|---|---|
| YN for A 0 -> 1 at B = 1 | 5.489 |
| Y for A 2 -> 1 at B = 1 | 7.111 |
| Y for A 1 -> 2 at B = 2 | 9.182 |
| YN for A 0 -> 2 at B = 2 | 4.133 |
| YN for B 0 -> 1 at A = 1 | 7.738 |
| Y for B 2 -> 1 at A = 1 | 9.422 |
| Y for B 1 -> 2 at A = 2 | 9.608 |
| YN for B 0 -> 2 at A = 2 | 5.388 |

The slowest is Y for B 1 -> 2 at A = 2, which enters level 1 through the VMID pairs once nbn has risen
through the long pull-up of its NTI. The slowest step matches the study's 9.608 ns for the library
literals.

The bench (axtern.fall) was checked against the AND/NAND study's deck on the extracted axt_and2n_1 at
ss 25 C with VMID 0.737 V (`python -m axtern.fall axt_and2n_1 --corner ss --temp 25 --vmid 0.737`).
It gave 11.78 ns for Y with B 2 -> 1 at A = 2 and 3.05 ns for Y with A 2 -> 1 at B = 2, against 13.97
and 4.07 ns in the AND/NAND table above. That deck also loads each output with the source of a
transmission pair and holds the preset for 15 ns in place of 40.

The row on the extracted cell (mul3_fall_to_1_ns, run while the cell was in the library) holds at most
20 ns at ss 25 C. The AND/NAND's slowest edge grew by 3.8 ns from schematic to layout, which would put mul3 near
13.4 ns, and 20 ns is the shortest hold after which every AND/NAND vector met the swing rule at ss
25 C.

### Extracted cell

These runs use build/extracted/axt_mul3_1.spice, which `make cells` wrote with `signoff extract` from
the drawn cell while its definition put it in the library, on branch work that is merged.

| figure | tt | ss |
|---|---|---|
| wrong vectors | 0 | 0 |
| worst swing error | 5.6e-5 % | 1.25e-4 % |
| worst static current | 0.145 uA | 0.0687 uA |

The truth figures come from `build/venv/bin/python -m axtern.truth axt_mul3_1 --corner tt` and
`--corner ss` (18 vectors each, every output entered from both other levels). The worst static current
is drawn at A = B = 1, where both NTIs of the A pair and of the B pair see VMID, as on the schematic.

`build/venv/bin/python -m axtern.fall axt_mul3_1 --corner ss --temp 25` gave the 2 -> 1 steps below on
the extraction, beside the schematic's figures from the table above.

| output and step | extracted (ns) | schematic (ns) |
|---|---|---|
| YN for A 0 -> 1 at B = 1 | 6.823 | 5.489 |
| Y for A 2 -> 1 at B = 1 | 9.831 | 7.111 |
| Y for A 1 -> 2 at B = 2 | 15.906 | 9.182 |
| YN for A 0 -> 2 at B = 2 | 9.458 | 4.133 |
| YN for B 0 -> 1 at A = 1 | 12.825 | 7.738 |
| Y for B 2 -> 1 at A = 1 | 14.681 | 9.422 |
| Y for B 1 -> 2 at A = 2 | 16.762 | 9.608 |
| YN for B 0 -> 2 at A = 2 | 11.318 | 5.388 |

`signoff sim signoff/axtern.toml truth_mul3 fall_mul3` gave the same figures on sign-off's own
extraction, and met the rows mul3_vectors_wrong, mul3_swing_err_pct, mul3_static_ua and
mul3_fall_to_1_ns. The cell then left the library (below), so these benches and rows are out of
signoff/axtern.toml and the locked rows stand in signoff/pending.

The slowest step is still Y for B 1 -> 2 at A = 2, now 16.76 ns, under the 20 ns bound by 3.2 ns. It
grew by 7.2 ns from the schematic, almost twice the AND/NAND's 3.8 ns. The literal nets of mul3 run
across most of the cell's 27 um on their tracks (see Floor plan), which adds their wiring to the load
of each weak NTI pull-up. We did not measure that share separately.

### Floor plan

cells/axt_mul3_1/axt_mul3_1.tcl draws the cell in 59 sites (27.14 um), the widest that a cell with
its own taps may be. The blocks, from the left:

| x (um) | block | devices |
|---|---|---|
| 0.135 to 3.505 | Y pass and VMID pairs | M18 to M21, M27 to M30 |
| 3.775 to 6.465 | Y pull-up and pull-downs | M17, M22 to M26 |
| 6.735 to 9.785 | literals of A (na, pa) | M1 to M4 |
| 10.055 to 12.745 | YN pull-up and pull-downs | M31, M36 to M40 |
| 13.015 to 16.385 | YN pass and VMID pairs | M32 to M35, M41 to M44 |
| 16.555 to 17.015 | tap column | |
| 17.185 to 20.235 | literals of AN (nan, pan) | M5 to M8 |
| 20.505 to 23.555 | literals of B (nb, pb) | M9 to M12 |
| 23.825 to 26.875 | literals of BN (nbn, pbn) | M13 to M16 |

Pass devices sit on a 0.48 um pitch, which the poly contacts set, and an nfet and a pfet share a
column where they share a gate net, so each pass group has six columns. The literals of A sit
between the two pull groups, so that na reaches its gate in the Y group and pa its gate in the YN
group on the li lane over the pads. The other three literal blocks sit together at the right end, and
each of the six nets that they drive has one track from its literal to the far end of the cell:

| net | track | y (um) |
|---|---|---|
| nbn | met2 under the VMID strap | 0.88 to 1.02 |
| pbn | met2 over the VMID strap | 1.70 to 1.84 |
| pb | met3, lower band | 0.385 to 0.715 |
| nb | met3, upper band | 2.005 to 2.335 |
| pan | met2 along the VGND rail | 0.07 to 0.21 |
| nan | met2 along the VPWR rail | 2.51 to 2.65 |

A gate reaches its track through a met1 stem from its pad, straight to a via on the two met2 tracks
beside the strap and otherwise to a via at y = 0.55 or 2.17, from which a via2 rises to met3 or a met2
jog runs to the rail. No drop crosses another net's track. The earlier placement had met1 and met2
only, and its busiest boundary between blocks carried at least seven nets. met3 adds the two tracks
that take nb and pb, and the three literal blocks at one end feed every pass group from the same side.

- Each pass group has A (AN in the YN group) at both ends, on the p-row at one and the n-row at the
  other. The p side runs on li over the p-row to the gate next to the output strip, crosses to the
  n-row on met1 over the strip, and runs on li over the n-row to the other end. A leaves the Y pass
  group there on a met1 lane at y = 0.56 for the input of its literal. AN leaves the YN group from its
  p end, over the tap column on met1, for the input of its literal.
- The output strip of each pass group reaches the strip of its pull group on the li lane, and the
  pins Y and YN are on the pull groups' strips.
- VMID reaches the strap through a met2 spine at the cell's left end, and elsewhere through a via
  placed on the strap beside the contact, so that every track passes the ends of the pass groups.
- In each pull group the output strip passes between two pads, each 0.24 um from it. One of them is
  moved 0.20 um off its gate, and the strip steps 0.10 um aside between the pads.

The tap column no longer sits at the centre (doc/template.md, Taps). met3 stays in the two bands that
doc/template.md gives, which the LEF step checks.

The outputs are reachable only on li. Y and YN are the strips of the pull groups, between pads whose
met1 stems rise on both sides, under the met2 tracks. With u_mul3 added to block/axt_block.v on C/CN
and D/DN, `make block` placed the cell, but detailed routing stayed at two violations through its 15th
iteration, both shorts on met1 between the new outputs and VDD, at (24.11, 24.24) to (24.25, 24.72)
for YM and (29.14, 24.24) to (29.28, 24.72) for YMN. The run was stopped there and the netlist
restored. The cell needs an output landing that the router can reach, such as a met1 pad on each
output with room for a via1 beside the met2 tracks, which changes the extraction and so the
characterisation.

Sign-off's routed check holds every library cell to be used in the routed block, so with mul3 in the
library and out of the block the check fails, and that is no tool fault. The definition therefore holds
`library = false` until the output landing is drawn. Its benches, its rows and the planted fault
mul3_literal_cut leave signoff/axtern.toml with it, the LEF that `make cells` wrote for it is kept as a
test case of the met3 bands (tests/cases/lef/axt_mul3_1.lef), and its Liberty, Verilog views and
datasheet are not committed.

Half of the cell is literal generators, and in the lane those of B serve a K that all eight lanes
share. Generating K's four literals once for the macro, and X's in a literal cell of their own, would
leave mul3 as its 28 pass devices with binary literal pins, about 12.4 um (27 sites) at the same
pitch, which is within the tapless limit. That changes the cell's pins from the A AN B BN of the
plan, so it is a question for the plan and not a change made here.

### Not run

- A routed block with axt_mul3_1 in it (see Floor plan), so the cell is out of the library and sign-off
  runs none of its checks.
- Corners other than tt and ss, except for the literal margins, and temperatures other than those named.

## Level 0 and 2 tie (study S2)

axt_conb_1 drives HI at level 2 and LO at level 0. A diode-connected nfet (M1) holds the gate of the
core pull-up (M2) near VGND, so M2 is on from the first millivolts of VPWR and HI follows the supply
without any state to lose. LO comes from an inverter of HI (M3 over M4). Its hvt pull-up M3 is off
with the whole of VPWR across it, which makes its threshold visible in the cell's VPWR current. A
pull-up that is on with no voltage across it, such as M2, shows nothing in leakage whatever its
threshold. The cell is 4 sites wide (1.84 um).

| device | role | model | W/L (um) |
|---|---|---|---|
| M1 | diode, hold node to VGND | nfet_01v8 | 0.42/0.15 |
| M2 | core pull-up, VPWR to HI, gate on hold | pfet_01v8_hvt | 0.42/0.15 |
| M3 | LO pull-up, gate on HI | pfet_01v8_hvt | 0.42/0.15 |
| M4 | LO pull-down, gate on HI | nfet_01v8 | 0.42/0.15 |

The two pull-ups sit 0.74 um apart in x. A planted pfet_01v8 in place of M3 then keeps the 0.36 um
spacing that Magic asks between hvt and standard-threshold gates, so the fault builds cleanly.

### Pull-up length

`python benches/conb/pullup.py` runs benches/conb/pullup.sp, one 0.42 um pull-up of each model, off
with VPWR across it and its drain at VGND, on the kit's device models (no layout):

| point | L (um) | hvt (pA) | pfet_01v8 (pA) | ratio |
|---|---|---|---|---|
| ss 85 C | 0.15 | 0.626 | 51 | 81.4 |
| ss 85 C | 0.35 | 0.352 | 0.688 | 1.95 |
| tt 85 C | 0.15 | 2.8 | 481 | 172 |
| tt 85 C | 0.35 | 1.16 | 2.07 | 1.79 |
| ss 100 C | 0.15 | 0.673 | 120 | 178 |
| ss 100 C | 0.35 | 0.451 | 1.19 | 2.65 |

We draw M3 at L = 0.15 um. A longer channel would save 0.27 pA per tie at ss 85 C, a few millionths of
the 122 nA that one NTI draws with its input at VMID (tt 85 C, tech/levels.toml). At L = 0.35 um the
two models differ by only 2x, so no bound on the cell's current could tell them apart with margin.

### Leakage row and fault

The bench leak_conb (benches/conb/leak.sp) takes an operating point of the extracted cell with HI
and LO unloaded and prints its VPWR current. `signoff sim signoff/axtern.toml leak_conb --corner ss
--at temp=85` gave 0.898 pA, and 51.2 pA with the fault tie_pullup_svt applied
(tests/faults/tie_pullup_svt.patch, which redraws M3 as pfet_01v8 in the schematic and the layout).
The same deck runs the hvt pull-up once more with the drain and source areas that Magic extracts for
M3. It gives 0.8981 pA at ss 85 C, 3.067 pA at tt 85 C and 1.716 pA at ss 100 C, which are the cell's
figures at each point to four digits, so the cell's VPWR current is M3 alone. The 0.27 pA over the
table's figure at ss 85 C is M3's junctions, which the table's devices leave at zero area.

The row conb_vpwr_leak_pa holds the current at 2.7 pA, 3 times the hvt cell's figure, at ss 85 C
only, because the tt corner leaks more (2.8 pA for M3 alone at tt 85 C). `signoff run
signoff/axtern.toml --only faults` planted the patch in a copy and found the row failing at 51.2 pA.

The truth bench truth_conb gives HI and LO within 1e-6 % of their rails at ss 100 C
(`python -m axtern.truth axt_conb_1 --corner ss`), and the power-up bench settles both outputs in
every sequence at tt and ss.
