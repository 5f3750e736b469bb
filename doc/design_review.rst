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
       The compact PTI and ``make block`` come later.
     - open: compact PTI not built
   * - R2
     - high
     - A tie pull-up that is on with no voltage across it leaks the same as hvt or as pfet_01v8, so
       no leakage bound catches the swap.
     - axt_conb_1 has a two-transistor core with a defined power-up state, and LO is an inverter of HI
       whose hvt pull-up is off with VPWR across it.
     - the tie_pullup_svt fault against the conb leakage row, and a power-up bench of the tie cells.
     - open: axt_conb_1 not built
   * - R3
     - high
     - Parking through and2n or or2n leaves literals on the raw input, 283 to 422 nA per input at
       level 1, so sleep equals awake.
     - axt_park_1 parks each raw pair ahead of every literal, and PARK/PARKN is a macro port.
     - the leak bench at every park and raw input level.
     - open: macro not built
   * - R4
     - medium
     - VMID up while VPWR is down forward-biases every p+ junction on VMID in a well on VPWR.
     - VPWR comes up first and VMID is enabled from VPWR good.
     - a power-up bench ramping VMID before, with and after VPWR (plan:bench:power-up).
     - open: bench not built
   * - R5
     - low
     - A 0.14 um VMID strap in a 1-site cell is under met2's minimum area.
     - The strap is 0.28 um wide everywhere (doc/template.md), so a 1-site piece is 0.129 um2 and a
       via2 lands anywhere on it.
     - ``signoff run signoff/axtern.toml``: drc of axt_tap_1 and axt_tiem_1 (1 site each) alone and
       abutment in every pair and flip, with kit cells.
     - passes
   * - R6
     - medium
     - A level-1 output that meets the 10% swing rule can sit beyond a literal's switching point, so a
       chain misreads level 1.
     - VMID per corner at the midpoint of the worst switching points, with 20 mV of margin.
     - ``python -m axtern.levels sweep`` (doc/levels.md). The margin_nti bench on the extracted cell.
       The truth benches and the cascade bench come later.
     - open: ss misses by 22.1 mV (margin -2.1 mV) over 25 to 100 C with the planning PTI
   * - R7
     - low
     - A 500 ps maximum step puts the fall slew 46% and the delay 13.7% off a 2 ps reference at ss.
     - The maximum step is 100 ps or less, one process per cell and corner.
     - one grid compared with a 2 ps run, and the ``make cells`` benchmark.
     - open: characterisation not built
   * - R8
     - medium
     - In mul3 a transmission-gate partner gated by a complement rail sees VMID on its gate, which
       leaves Y 73 to 106 mV low and draws microamps from VMID.
     - Partners are gated from binary literals, and the evaluator refuses a rail-gated partner.
     - the truth benches' worst static supply current per vector.
     - open: evaluator and mul3 not built
   * - R9
     - medium
     - The working AND/NAND needs transmission gates (19 to 20 devices with literals), so the locked
       count row of 16 can never be met.
     - Study S3 works toward 16 without missing the swing rule, and after three recorded attempts the
       locked specification is revised with out_of_reach.
     - the count bench and the three records.
     - open: axt_and2n_1 not built
   * - R10
     - high
     - The sky130hd platform overwrites TAP_CELL_NAME after the design's config.mk, so the block gets
       kit taps that cut the VMID strap.
     - TAPCELL_TCL names the project's tap script with axt_tap_1, and no kit diode is inserted.
     - a test after ``make block`` for kit masters and axt_tap_1, and the routed check.
     - open: block not built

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
     - the rules are written into the pending rows brief:macro:axt8 and plan:cell:axt_park_1, and
       come with those parts.
     - open: parts not built
   * - C2
     - not rated
     - The margin rule looks only at VMID. A PTI that switches near VDD reads a legal level 2 that is
       10% low as level 1, and an NTI near ground reads a legal 0 that is 10% high as level 1.
     - Each literal's switching point also keeps 10% of VDD plus 20 mV from the rail it must not
       confuse with level 1, and the levels study refuses a VMID that cannot meet all four margins.
     - ``python -m axtern.levels sweep`` (nti_low_margin_mv and pti_high_margin_mv at tt, ss and ff,
       25 to 100 C). The project row nti_low_margin_mv on the extracted axt_nti_1 at tt and ss, 25,
       85 and 100 C (bench margin_nti). The PTI's row comes with axt_pti_1.
     - NTI passes; PTI open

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
     - the slow-edge bench of axt_pti_1 at ss 25 and 100 C (plan:bench:pti-fall-to-1)
     - open: bench not built
   * - R12
     - medium
     - The diode stack switches on two nfet thresholds, so it moves 180 mV from tt to sf while the NTI
       moves 58 mV. No single VMID at 1.80 V serves both literals at the skew corners.
     - NTI-only literals need only VMID at least 10% of VDD plus 20 mV above the NTI's switching point.
       The levels study records sf and fs, and axt_pti_1's skew-corner margins are listed as a miss
       where short.
     - the levels study at sf and fs (plan:study:skew-corners)
     - open: sf and fs not recorded
   * - R13
     - low
     - A higher VMID slows a transmission pair pulling a node from VDD down to VMID, because the nfet
       that finishes the pull loses gate drive (1.47 ns with VMID 0.695 V against 4.05 ns with
       0.797 V, two pairs in series at ss 25 C).
     - VMID is placed inside the margin window with this edge in view, not at the window's midpoint by
       default. The 2 to 1 output edges of axt_and2n_1 and axt_mul3_1 are measured at ss 25 C.
     - doc/sizing.md, the 2 to 1 edges at ss 25 C (plan:bench:fall-to-vmid)
     - open: not measured
   * - R14
     - low
     - With two 7-device PTIs as literals the AND/NAND pair has 29 devices, 13 over the locked 16.
     - Follows from R11: NTI-only literals bring the pair to 19 devices or so, as in R9.
     - the count bench count_and2n
     - open: axt_and2n_1 not built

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
