# Park multiplexer

axt_park_1 passes the raw pair A/AN to Y/YN while SLEEP is low and the park level P/PN while SLEEP is
high. Each output rail has two transmission pairs, one from the raw rail and one from the park rail,
gated from the binary SLEEP and SLEEPN. The cell has no literal, so a raw input that sits at level 1
during sleep draws only the leakage of the off pairs. The macro puts one park cell ahead of every
literal that a macro input reaches (review finding R3), and PARK/PARKN is a port of the macro.

| pin | direction | carries |
|---|---|---|
| A, AN | input | raw dual-rail pair, passed while SLEEP is low |
| P, PN | input | park level, passed while SLEEP is high |
| SLEEP, SLEEPN | input | binary sleep pair, SLEEPN = NOT SLEEP |
| Y, YN | output | A/AN or P/PN |

SLEEP and SLEEPN must be complementary. With both at the same level, one device of each of the four
pairs conducts, A fights P through them, and the Verilog model gives 1'bx on both outputs.

## Circuit

| devices | path | model | W/L (um) | gate |
|---|---|---|---|---|
| M1, M2 | A to Y | nfet_01v8, pfet_01v8_hvt | 0.6/0.15, 0.9/0.15 | SLEEPN, SLEEP |
| M3, M4 | P to Y | nfet_01v8, pfet_01v8_hvt | 0.6/0.15, 0.9/0.15 | SLEEP, SLEEPN |
| M5, M6 | AN to YN | nfet_01v8, pfet_01v8_hvt | 0.6/0.15, 0.9/0.15 | SLEEPN, SLEEP |
| M7, M8 | PN to YN | nfet_01v8, pfet_01v8_hvt | 0.6/0.15, 0.9/0.15 | SLEEP, SLEEPN |

The pairs have the narrow sizes of the AND/NAND's pass pairs (doc/sizing.md), one finger each, which
met the swing rule at ss with two such pairs in series. Every gate is on a binary pin, so no partner
sees VMID on its gate (review finding R8). The evaluator's network (PARK in axtern/tdpl.py) has one
conducting path to each output at every vector, and it refuses the cell if one pair is gated the wrong
way round, because A and P then both reach Y at some vector.

## Layout

The cell is 11 sites (5.06 x 2.72 um) with no taps. The n and p rows of each half carry their inputs in
crossed order (n row P, Y, A and p row A, Y, P for the Y half), so each full-height poly is the nfet
of one path and the pfet of the other. The YN half mirrors the Y half about the cell centre.

- Y and YN are li strips from the n-row contact to the p-row contact.
- The input that needs the n row at the outer column climbs on li and crosses on met2 at y = 1.70 to
  1.84 um, above the VMID strap. The other input comes down on li beside the diffusion and crosses on
  met2 at y = 0.88 to 1.02 um, below the strap.
- SLEEP joins the two outer gates on a met1 lane at y = 1.29 to 1.43 um. SLEEPN joins the two inner
  gates on poly across the middle of the cell.
- Every pin is on li1. SLEEPN hangs below the SLEEP lane, so the router lands a via under it.

## Results

From `signoff run signoff/axtern.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec`
(build/signoff/axtern/spec/values.csv). The truth bench ties every input to the supply of its level,
holds each of the 18 vectors from both other output levels, and loads each output with 5 fF
(doc/truth.md).

| row | limit | tt | ss |
|---|---|---|---|
| park_vectors_wrong | at most 0 | 0 | 0 |
| park_swing_err_pct | at most 10 % | 1.4e-7 | 6.3e-6 |
| park_static_ua | at most 0.001 uA | 3.2e-6 | 1.7e-5 |
| park_arcs_tables_off | at most 0 | 0 | 0 |
| park_capacitance_off | at most 0 | 0 | 0 |

The static bound is 1 nA, about 60 times the worst leakage seen, because the cell has no literal and
every legitimate current is that of an off pair. A pair gated the wrong way round joins two inputs that
sit on different supplies and draws microamps.

The drawn checks, logic and liberty pass for the cell. Sign-off's arcs fails on 36 delay and 27 slew
tables, for the reason it fails on the AND/NAND's. Liberty holds the worst over every level pair, and
the slow edges are those where a pair pulls its output to or from VMID, while sign-off steps the inputs
only between 0 and 2. These items stand under 'tool:' rows in signoff/pending, and arcs_park, which
re-simulates every pair at the grid centre, passes at tt and ss.

The worst delay and slew at the grid centre (input slew 122 ps, load 9.5 fF), from the characterisation
that `make cells` runs:

| arc | tt delay | tt slew | ss delay | ss slew | worst pair |
|---|---|---|---|---|---|
| A to Y, rise | 99.6 ps | 194 ps | 130.0 ps | 232 ps | A 1 -> 2, P at 1 |
| A to Y, fall | 102.2 ps | 308 ps | 159.8 ps | 771 ps | A 2 -> 1, P at 1 |
| P to Y, rise | 99.4 ps | 194 ps | 129.6 ps | 232 ps | P 1 -> 2, A at 1 |
| P to Y, fall | 101.8 ps | 308 ps | 159.3 ps | 771 ps | P 2 -> 1, A at 1 |
| SLEEP to Y, rise | 124.3 ps | 131 ps | 151.9 ps | 174 ps | SLEEP 2 -> 0, A at 2, P at 1 |
| SLEEP to Y, fall | 157.7 ps | 267 ps | 233.0 ps | 751 ps | SLEEP 0 -> 2, A at 2, P at 1 |

A, AN, P and PN load their driver with 5.2 to 5.6 fF, and SLEEP and SLEEPN with 3.1 to 3.9 fF, at the
same grid point. A pass input's figure includes the share of the output load that it charges during its
own ramp.

The cell's static power in every input state is in doc/leakage.md, from the same characterisation.
It is at most 0.016 nW, with A and P both at level 1, at tt (25 C) and ss (100 C). Those figures
count VPWR and VMID only, and the current that flows between the inputs through the off pairs is
paid by their drivers. The truth bench's static_ua takes that current too, and it stays under 20 pA.

## Not done

- The chain bench drives the park cell's A/AN and P/PN from axt_and2n_1 (doc/chain.md). The park cell
  into mul3's passed input ran only while mul3 was in the library (0 wrong at tt and ss, 25 and 100 C),
  and sign-off's chain run does not hold it while mul3 is out (plan:cell:axt_park_1 in signoff/pending).
- Sleep current per park level (study S4) is measured on the tiler's netlist of the macro
  (doc/parking.md), not on a drawn macro.
