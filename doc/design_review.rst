Design review
=============

The plan was reviewed once before design work, by reviewers who had only the specification and the
plan, and a second set of cases was found later by reading the plan. Each finding is kept here with
the fix and the test or run that covers it. A row whose part is not built yet names the part and stays
on signoff/pending until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R1
     - high
     - The planning PTI (0.42 um nfet, 16 um of gate length) makes axt_pti_1 at least 37 sites and
       axt_and2n_1 74 to 85, past the free width between the block's tap columns.
     - A tapless cell is at most 29 sites, and a wider one carries its own taps. Study S2 finds a
       compact PTI.
     - tests/test_cells.py (30 sites refused, 29 passes) on every LEF that ``make cells`` writes.
       axt_pti_1 is a 12-site diode stack (doc/sizing.md) and axt_and2n_1 fills 29 sites with no taps
       of its own. ``make block`` places and routes both between the block's tap columns.
     - met: sign-off's routed check passes with both in the block (doc/block.md)
   * - R2
     - high
     - A tie pull-up that is on with no voltage across it leaks the same as hvt or as pfet_01v8, so
       no leakage bound catches the swap.
     - axt_conb_1 has a two-transistor core with a defined power-up state, and LO is an inverter of HI
       whose hvt pull-up is off with VPWR across it.
     - the tie_pullup_svt fault against the row conb_vpwr_leak_pa (0.898 pA against 2.7 pA at ss
       85 C, 51.2 pA with the fault), and the power-up bench with axt_conb_1 (doc/sizing.md).
     - met
   * - R3
     - high
     - Parking through and2n or or2n leaves literals on the raw input, 283 to 422 nA per input at
       level 1, so sleep equals awake.
     - axt_park_1 parks each raw pair ahead of every literal, and PARK/PARKN is a macro port.
     - the leak bench (axtern.leak) at every park and raw input level, tt and ss, 85 C, beside the
       awake current; its refusal of a PARK port that is missing, rewired or carrying current
       (tests/test_leak.py).
     - open: measured on the tiler's netlist with mul3 from its schematic, level 0 lowest
       (doc/parking.md); the sign-off bench waits for an extracted axt_mul3_1
   * - R4
     - medium
     - VMID up while VPWR is down forward-biases every p+ junction on VMID in a well on VPWR.
     - VPWR comes up first and VMID is enabled from VPWR good.
     - benches/powerup/powerup.sp ramps VMID before, with and after VPWR at tt and ss for the tie and
       the literals, and holds the peak VMID current to 1 uA.
     - met for axt_tiem_1, axt_conb_1, axt_nti_1 and axt_pti_1 (0 wrong, peak 0.042 uA)
   * - R5
     - low
     - A 0.14 um VMID strap in a 1-site cell is under met2's minimum area.
     - The strap is 0.28 um wide everywhere (doc/template.md), so a 1-site piece is 0.129 um2 and a
       via2 lands anywhere on it.
     - ``signoff run signoff/axtern.toml``: drc of axt_tap_1, axt_tiem_1 and axt_fill_1 (1 site each)
       alone and abutment in every pair and flip, with kit cells; the routed block, whose rows are
       closed by axt_fill_1 and axt_fill_2.
     - met
   * - R6
     - medium
     - A level-1 output that meets the 10% swing rule can sit beyond a literal's switching point, so a
       chain misreads level 1.
     - VMID per corner inside the window that the worst switching points leave, placed low in it
       (R13), with at least 20 mV on every literal margin.
     - ``python -m axtern.levels sweep`` (doc/levels.md); the margin_nti and margin_pti benches and
       the truth benches' margin_mv on the extracted cells (worst 39.89 mV, NTI at ss 25 C); the
       cascade bench (benches/cascade/cascade.sp) at tt and ss, 25, 85 and 100 C, with 0 wrong.
     - met at VMID 0.8048 V (tt) and 0.7369 V (ss); the earlier ss VMID gave 2, 1 and 1 wrong in
       the cascade
   * - R7
     - low
     - A 500 ps maximum step puts the fall slew 46% and the delay 13.7% off a 2 ps reference at ss.
     - The maximum step is 100 ps or less, one process per cell and corner. The characteriser uses
       25 ps, because 100 ps left an axt_and2n_1 slew 5.6% off its 10 ps re-simulation.
     - tests/test_characterise.py compares the tt fall grid of axt_nti_1 with a 2 ps run (worst
       0.87% in delay, 0.21% in slew), and doc/characterisation.md holds the ``make cells``
       benchmark; the arcs benches re-simulate every table at the grid centre.
     - met
   * - R8
     - medium
     - In mul3 a transmission-gate partner gated by a complement rail sees VMID on its gate, which
       leaves Y 73 to 106 mV low and draws microamps from VMID.
     - Partners are gated from binary literals, and the evaluator refuses a rail-gated partner.
     - axtern/tdpl.py refuses a pass device or partner gated by a ternary rail
       (tests/test_tdpl.py); the truth benches bound the worst static supply current per cell at
       1 uA, and tests/test_truth.py holds a copy of axt_and2n_1 with one partner on BN past it
       (5.42 uA at tt).
     - met for axt_and2n_1 (0.073 uA at worst); axt_mul3_1 not drawn
   * - R9
     - medium
     - The working AND/NAND needs transmission gates (19 to 20 devices with literals), so the locked
       count row of 16 can never be met.
     - Study S3 works toward 16 without missing the swing rule, and after three recorded attempts the
       locked specification is revised with out_of_reach.
     - the count bench count_and2n (24 transistors), the attempts in doc/sizing.md and the row's
       three records in doc/attempts/.
     - out of reach: the locked row is revised; paper and no_partners_b miss the 10% swing at ss, and
       no_y_b_p (22) meets it only at the end of the 30 ns hold
   * - R10
     - high
     - The sky130hd platform overwrites TAP_CELL_NAME after the design's config.mk, so the block gets
       kit taps that cut the VMID strap.
     - TAPCELL_TCL names the project's tap script with axt_tap_1, and no kit diode is inserted.
     - the block check of ``make block`` (only axtern masters, at least one axt_tap_1,
       tests/test_block.py) and the routed check.
     - met: 28 axt_tap_1 and no kit cell in the routed block

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - C1
     - not rated
     - Nothing checks the macro's function or the park cell at level 1. A tiler that crosses K and KN
       at mul3 passes LVS because every view agrees, and sign-off's logic cannot run on axt8, so K = 2,
       X = 1 giving 0 ships. A park cell that misses VMID by 15% of VDD passes as a binary
       multiplexer.
     - A truth row for every lane of the extracted axt8 over all nine K, X vectors, and one for
       axt_park_1 at all three levels in both SLEEP states, each against the evaluator and the 10%
       swing.
     - the project rows park_vectors_wrong and park_swing_err_pct on truth_park; for the macro the
       rule is in the pending row specification:macro:axt8, and ``python -m axtern.lane_truth`` runs
       one lane over every K, X and park level (0 wrong at tt and ss with mul3's schematic standing in
       for its layout).
     - met for axt_park_1 (0 wrong, at most 6.3e-6 % of VDD, tt and ss); open for the macro
   * - C2
     - not rated
     - The margin rule looks only at VMID. A PTI that switches near VDD reads a legal level 2 that is
       10% low as level 1, and an NTI near ground reads a legal 0 that is 10% high as level 1.
     - Each literal's switching point also keeps 10% of VDD plus 20 mV from the rail it must not
       confuse with level 1, and the levels study refuses a VMID that cannot meet all four margins.
     - ``python -m axtern.levels sweep`` (nti_low_margin_mv and pti_high_margin_mv at tt, ss and ff,
       25 to 100 C). The project row nti_low_margin_mv on the extracted axt_nti_1 at tt and ss, 25,
       85 and 100 C (bench margin_nti). The PTI's row comes with axt_pti_1.
     - met for both literals (pti_high_margin_mv worst 306 mV at ss)

Review of the compact PTI change
--------------------------------

After the first landing the levels study left ss 2.1 mV short of the literal margins, and a planning
sweep proposed a diode-stack PTI. One reviewer who had no part in the change worked cases through it
with ngspice. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R11
     - high
     - The diode-stack PTI's first-stage hvt pull-up has only VDD - VMID on its gate when the input
       falls from 2 to 1, under its threshold at ss. Input 2 to VMID took 27.9 ns at ss 25 C, and
       input 2 to VMID + 10% took 425 ns.
     - Inside dual-rail cells every literal is an NTI, and the PTI of A is the binary inverse of the
       NTI of AN. axt_pti_1 keeps the diode stack, with its first-stage pull-up sized in study S2 for
       this edge, and every miss is listed.
     - the edge_pti bench and its row pti_fall_to_1_ratio (at most twice the dual-rail literal for the
       same step) at tt and ss, 25 and 100 C; doc/sizing.md
     - met (worst ratio 1.83 at ss 25 C)
   * - R12
     - medium
     - The diode stack switches on two nfet thresholds, so it moves 180 mV from tt to sf while the NTI
       moves 58 mV. No single VMID at 1.80 V serves both literals at the skew corners.
     - NTI-only literals need only VMID at least 10% of VDD plus 20 mV above the NTI's switching point.
       The levels study records sf and fs, and axt_pti_1's skew-corner margins are listed as a miss
       where short.
     - the levels study at sf and fs (doc/levels.md) and the extracted axt_pti_1 at sf and fs
       (doc/sizing.md)
     - met with a VMID per corner; one VMID for tt, sf and fs together must lie in 0.845 to 0.887 V,
       which is above the tt VMID
   * - R13
     - low
     - A higher VMID slows a transmission pair pulling a node from VDD down to VMID, because the nfet
       that finishes the pull loses gate drive (1.47 ns with VMID 0.695 V against 4.05 ns with
       0.797 V, two pairs in series at ss 25 C).
     - VMID is placed inside the margin window with this edge in view, not at the window's midpoint by
       default. The 2 to 1 output edges of axt_and2n_1 and axt_mul3_1 are measured at ss 25 C.
     - doc/levels.md (placing VMID) and doc/sizing.md, the 2 to 1 edges of axt_and2n_1 at ss 25 C
       (12.96 ns at VMID 0.737 V)
     - axt_and2n_1 measured; axt_mul3_1 not drawn
   * - R14
     - low
     - With two 7-device PTIs as literals the AND/NAND pair has 29 devices, 13 over the locked 16.
     - Follows from R11: NTI-only literals bring the pair to 19 devices or so, as in R9.
     - the count bench count_and2n
     - open: the pair has 24 transistors with NTI-only literals, not the 19 the review estimated

Review of the one-path change
-----------------------------

After the central cells landed, a chain of two extracted axt_and2n_1 was run as a check that no truth
bench makes, because each truth bench drives its cell from ideal sources. One reviewer with no part in
the change then worked cases through it with ngspice on the schematic and extracted netlists, and the
findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R15
     - high
     - One axt_and2n_1 drives the A/AN of another with B at 2, and A steps from 0 to 1. Y of the first
       cell had two paths at (0, 2), the pull-down on NTI(A) and the pass pair from A, so the driving
       pair and the driven pull-down form a divider below the NTI's switching point and keep that
       pull-down on.
     - One conducting path per output at every vector. Y's pull-down also needs PTI(B) and YN's pull-up
       NTI(BN), a series device each.
     - The evaluator refuses a second conducting path (tests/test_tdpl.py, the first AND/NAND refused
       at (0, 2)). The chain bench (doc/chain.md) and the locked row chain_wrong at tt and ss, 25 and
       100 C.
     - met: chain_wrong 0 at tt and ss, 25 and 100 C (worst error 0.0012 mV). The first cell gave 52,
       54, 54 and 54 at tt 25 C, tt 100 C, ss 25 C and ss 100 C, with the driven A at 0.3944 V (tt
       25 C) and 0.3198 V (ss 25 C) against VMID 0.8048 and 0.7369 V
   * - R16
     - high
     - Eq. 16 of the synthesis paper read as a network gives mul3's Y two paths at (0, 1) and two
       pull-downs at (0, 0). Fed from the fixed AND/NAND with y = 1, x held at 0.468 V (tt) and 0.378 V
       (ss 25 C) after a step from 0 to 1.
     - axt_mul3_1 keeps the function with disjoint terms and passes one input only. K drives literals
       only.
     - the evaluator's refusal on mul3's network, the chain bench on its pass inputs (one link in
       benches/chain/links.toml), and the lane truth bench.
     - open: the evaluator holds mul3's network with one conducting term per output (tdpl.MUL3) and
       refuses eq. 16 read as a network at (0, 0) (tests/test_tdpl.py). The cell is routed in 59
       sites, and while it was in the library the chain bench from axt_and2n_1, axt_park_1 and mul3
       gave 0 wrong at tt and ss, 25 and 100 C, and the lane truth bench on its extraction 0 wrong at
       tt and ss (doc/chain.md, doc/block.md). It is out of the library until the block's router can
       reach its outputs, so sign-off's chain run no longer covers it
   * - R17
     - medium
     - axt_and2n_1 already fills 29 sites (13.34 um) with diffusion from x = 0.185 to 13.09 um, so
       the two series devices have no free column, and or2n needs the same two.
     - The series devices share diffusion with the devices they extend (nodes ydn and ynup) within 29
       sites, or the cell carries its own taps.
     - the LEF step's width check, drc and abutment.
     - met: the redrawn cell is 29 sites (13.34 um) by the LEF step, and drc and abutment pass in
       ``signoff run signoff/axtern.toml``
   * - R18
     - low
     - A transmission pair passing VMID has two devices that both conduct, so counting device by device
       would refuse every pair.
     - A path is one term, a source and the product of its switches, and a transmission pair is one
       switch.
     - tests/test_tdpl.py accepts a lone pair with both devices on and refuses two terms to the same
       level.
     - met

Planted faults
--------------

Each fault that the specification names is a ``[[fault]]`` entry in signoff/axtern.toml, added with
the part it tests. Sign-off applies its patch to a copy of the project, rebuilds, and requires a check
that passes on the product to fail on the copy.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - fault
     - patch
     - check that catches it
   * - tiem_vmid_via_removed
     - tests/faults/tiem_vmid_via_removed.patch leaves out the via1 between the TM path and the VMID
       strap of axt_tiem_1
     - lvs: the layout's res_generic_m1 has no end on VMID
   * - and2n_pulldown_restored
     - tests/faults/and2n_pulldown_restored.patch puts back the pull-down of Y and the pull-up of YN
       without their series devices on B, as in the first axt_and2n_1
     - spec chain_wrong (the chain bench)
   * - and2n_outputs_swapped
     - tests/faults/and2n_outputs_swapped.patch swaps Y and YN of axt_and2n_1 in the schematic and the
       layout, so the two views still agree
     - logic: Y differs from the Verilog model in 48 of 48 steps
   * - tap_ntap_contact_removed
     - tests/faults/tap_ntap_contact_removed.patch deletes one of the two n-tap contacts of axt_tap_1,
       which drc, lvs, lef, abutment and pex all pass
     - the contact count of tests/test_layout.py against doc/template.md
   * - liberty_delay_edges_swapped
     - tests/faults/liberty_delay_edges_swapped.patch swaps the rise and fall delay tables in the
       Liberty writer
     - spec nti_arcs_tables_off (the arcs_nti bench)
