Design review findings
======================

The table lists the findings of the design review of the plan ("Design review of the ignis-slice architecture",
DR-1 to DR-22, DR-23 to DR-29 of its later findings, DR-30 to DR-33 of its review of the step 5 changes, and
DR-34 to DR-41 of its fourth review and the review of the plan changes that followed) and the cases of a
second review of the plan (R2-1 to R2-5), each with the fix taken in
the design and the test or run that covers it. Where a part is not built yet, the step given is the one that
builds it in the architecture, section Order of work. The second review gave no severities, so those of R2-1 to
R2-5 are the project's own. R2-1 has been simulated on cpff_1 alone, and its macro part waits for acc8.
R2-2 has been characterised and simulated again on cpff_1. R2-3 and R2-4 concern parts not built yet and
have not been simulated here, so each stands as a rule for its part and a row of ``signoff/pending``. R2-5 was worked out from the template
geometry and the kit's met1 spacing, and the template test repeats that arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - A latch grounded on VGND floats its 0 node to 1.30 to 1.40 V in sleep and recovers after warm-up, so a
       read after wake-up alone misses the latch_on_vgnd fault.
     - The retention bench reads q at the end of sleep and after wake-up, and a bit more than 10 % of vdd from
       its rail is an error. q is a top-level port and every ``VGND_r<i>`` is labelled in the acc8 top cell.
     - On the cell, ``tests/test_cpff_1.py`` plants the latch on VGND in the cpff_1 retention testbench,
       where the short sleep's stored 1 reads 0 at the end of sleep and comes back after wake-up. The
       macro part is not built yet: step 9 (fault latch_on_vgnd must fail spec:retention), listed in
       ``signoff/pending``.
   * - DR-2
     - serious
     - Without a fault that deletes a row's switch, a placement check stuck at 0 would pass.
     - The ccs_deleted fault removes one row's ccs_4 in the insertion step, builds with ``make macro`` and must
       fail spec:rows_without_ccs.
     - Fault ccs_deleted on the routed block (``tests/faults/ccs_deleted.patch``, build ``make block``), which
       the sign-off's faults check runs. The macro's insertion step comes at step 8, listed in
       ``signoff/pending`` with acc8.
   * - DR-3
     - serious
     - A schematic of acc8 taken from its own layout made LVS compare the layout with itself, and a reversed
       data bus passed LVS, retention and bounce.
     - The netlist is synthesised from the RTL and passed through the MTCMOS insertion step, with a Yosys
       equivalence run and a behavioural model for the logic check. No accumulate vector is a bit palindrome.
     - Not built yet. Steps 7 (equivalence run), 8 (logic:acc8) and 9 (accumulate vectors), listed in
       ``signoff/pending``.
   * - DR-4
     - serious
     - A full adder slice peaks at about 40 times its average current, so a switch sized by ACM for average
       bounce breaks the peak budget.
     - The average-bounce target is the peak budget divided by the measured peak-to-average ratio of the slice,
       sized at the worse corner with one clock period for both corners.
     - Not built yet. ACM hand-calculation test at step 6 and spec:bounce at step 10, listed in
       ``signoff/pending``.
   * - DR-5
     - serious
     - Leakage alone takes about 86 us to lift VGND to half of vdd, and a transient that long does not fit the
       retention budget.
     - CK pulses 4 times at a 2 ns period during sleep and then stops, which lifts VGND past 50 % within
       nanoseconds. Sleep and ungated leakage are DC operating points with ``.nodeset`` on the latch.
     - Not built yet. spec:retention_depth and the retention budget row at step 9, leakage at step 10, listed
       in ``signoff/pending``.
   * - DR-6
     - serious
     - The routed block could not hold every cell, because cpff_1, fpc_1 and diode_2 do not come out of the
       synthesis of acc8, and the block was built last.
     - A structural top instantiates every row cell and has SC and SCB ports. The block starts at step 3 and
       gains each cell as it lands.
     - Routed check of ``flow/block/`` (``make block``), which holds bufv_2 trees on SC and SCB, tap_1,
       ccs_4 and fill_1. cpff_1, fpc_1 and the step 5 cells join it as they land.
   * - DR-7
     - serious
     - Fillers placed after detailed routing cover signal wires on met1 track 1 with the VGND bar of fill_1,
       which gives a short or a met1 spacing error.
     - ccs_4, fill_1 and decap_4 are inserted after detailed placement and before global routing.
     - Routed check (DRC and LVS of the block). ``flow/ignis/insert.tcl`` places ccs_4 and fill_1 as
       ``PRE_GLOBAL_ROUTE_TCL``, and ORFS places no filler after routing. decap_4 joins at step 5.
   * - DR-8
     - serious
     - The CI budget ran past the 60-minute limit on 2 cores, and the plan's own parts added up to more than
       its total.
     - Every step has a budget row with a 2-core column, 58 min in all. Workers follow ``nproc``, and the
       sky130hs reference and the comparison run outside CI.
     - ``.ci/run`` prints the wall time of each step.
   * - DR-9
     - serious
     - The default gmin of ngspice adds about 1.5 pA on every floating node and swamps sleep leakage, so a true
       ratio of 960 read as 40.
     - ``.options gmin=1e-15`` is set in every deck, in the characteriser and through the ``[spice]`` options.
       The sleep current is checked against a hand calculation of W x Ioff.
     - Partly now, in ``signoff/ignis.toml`` (through the specification), the CCS study deck and every
       characteriser session (test of the session deck). The leakage hand-calculation test (step 10) is not
       built yet.
   * - DR-10
     - serious
     - A cpff_1 fault patch rebuilt everything up to characterisation, about 24 min a fault, and a
       characteriser crash on the patched clock chain is not a catch.
     - The macro is built from LEF and GDS only, and no fault build reaches ``lib/``.
     - Not built yet. Faults check within its budget row at steps 8 and 9, listed in ``signoff/pending``.
   * - DR-11
     - serious
     - Sleep leakage by transient needed eight runs of 9 to 12 min and about 10 GB, and a shorter run
       overstated it.
     - Leakage is taken from DC operating points, with one transient of one slice as a cross-check.
     - Not built yet. Leakage cross-check test at step 10.
   * - DR-12
     - serious
     - Rebuilding the sky130hs reference and the comparison on every landing cost 12 to 18 min on 2 cores.
     - Both run on demand with ``make hs compare``, and CI runs only the comparison's tests on a case in
       ``tests/cases/``.
     - Not built yet. Comparison and its test at step 11.
   * - DR-13
     - lesser
     - li1 pin rows j = 0, 1 and 8 lie under the GND rail, the VGND track and the VPWR rail, and the nwell does
       not enclose the VPWR rail as first stated.
     - Pins use rows j = 2 to 7, and the nwell ends 0.19 um past the top edge.
     - ``tests/test_template.py``.
   * - DR-14
     - lesser
     - Rows of about 30 um with taps only at the ends exceed the 14 um tap reach.
     - Taps are placed no more than 28 um apart, with the row ends within 14 um of a tap.
     - spec:tap_reach, measured by the placement check on the routed block (``tests/test_placement.py``).
       The macro's rows come at step 8.
   * - DR-15
     - lesser
     - Liberty called the row footer fine grain and the latch ground of cpff_1 a pwell, and left out the VGND
       pin of vigilant cells.
     - ccs_4 is coarse_grain, the cpff_1 latch ground is backup_ground and vigilant cells carry VGND as a
       pg_pin, as in the architecture, section Views.
     - The liberty check of ``signoff run`` and the Liberty tests of ``tests/test_char.py`` for bufv_2 and
       ccs_4, and of ``tests/test_char_clocked.py`` for cpff_1's backup_ground and retention constructs.
   * - DR-16
     - lesser
     - An inverter in place of the NOR can drop the SCB port and break the instance in acc8, which is a crash
       and not a catch.
     - The nor_to_inverter patch keeps SCB as an unused port.
     - Not built yet. Fault nor_to_inverter at step 9, listed in ``signoff/pending``.
   * - DR-17
     - lesser
     - A failed ``tran`` or ``meas`` in a shared ngspice session could pick up an earlier plot.
     - Every plot is destroyed before a vector runs, and a failed ``tran`` or ``meas`` fails its vector and
       the run.
     - Characteriser tests with a planted failing ``meas``, a transient cut short and a figure missing after
       a good vector (``tests/test_char.py``).
   * - DR-18
     - lesser
     - A ccs_4 signed off early would later be resized by the ACM sizer.
     - ccs_4 is a fixed cell, and the switch width of a row is set by its count of ccs_4.
     - None needed, because the cell is fixed.
   * - DR-19
     - lesser
     - An extraction with C only leaves the resistance of the VGND track out of the bounce figure.
     - acc8 is signed off with ``parasitics = "rc"``.
     - Not built yet. spec:bounce at step 10, listed in ``signoff/pending``.
   * - DR-20
     - lesser
     - A 1 us maximum step across warm-up gave a false metastable latch, and the default bench time-out of
       signoff is 30 min.
     - Benches cap the time step near edges and state ``minutes`` where needed.
     - Not built yet. Retention bench at step 9, listed in ``signoff/pending``.
   * - DR-21
     - serious
     - The sky130hs flow streams routing to GDS layers 1 to 9, which Magic cannot read, and a platform copied
       from it streams the same way.
     - Magic rebuilds the reference from the hs cell GDS, the hs technology LEF and the DEF, and ``flow/ignis``
       takes the layer map of the sky130hd .lyt.
     - Routed check on the block, whose GDS is streamed with the sky130hd layer map
       (``tests/test_platform.py`` refuses the sky130hs technology). The comparison run comes at step 11.
   * - DR-22
     - serious
     - A transient of the extracted acc8 costs about 2.7 s a simulated ns, so 20 sleep clocks of 10 ns per
       value would take about 30 min a corner.
     - The bench uses four sleep clocks at 2 ns and short counted phases, about 250 ns in all. Its time is
       corrected in R2-4.
     - Not built yet. Budget row of the retention bench at step 9, listed in ``signoff/pending``.
   * - DR-23
     - serious
     - The sky130hs ``pdn.tcl`` connects every VGND pin to VSS and leaves GND unconnected, while detailed
       routing reports no violation.
     - The platform has its own ``pdn.tcl`` with VPWR as power and GND as ground. VGND is joined by abutment
       and never given to ``global_connect`` or pdngen.
     - Routed check (LVS of the block).
   * - DR-24
     - serious
     - Unfilled gaps of one to three sites break the nwell spacing and cut wells off from their taps,
       because every cell's nwell reaches 0.19 um past its sides.
     - fill_1 carries the template's nwell and implants, and every gap is filled before routing.
     - Routed check (DRC of the block), fill_1 through the per-cell checks.
   * - DR-25
     - serious
     - Four CK pulses in a 50 ns sleep lift VGND only to 47 to 50 % of vdd, still rising, so retention_depth
       would pass or fail by chance.
     - One wake-up of each value starts from the sleep DC operating point solved in the same session, with
       VGND and the latch nodes preset, and retention_depth reads it.
     - Not built yet. spec:retention_depth at step 9, listed in ``signoff/pending``.
   * - DR-26
     - serious
     - The resizer and the clock tree builder never take an always-on cell as a buffer, so with bufv_2 alone
       ``repair_design``, ``repair_timing`` and ``clock_tree_synthesis`` stop (RSZ-0022, RSZ-0110). Given a
       gated buffer, the resizer put gated buffers into a net driven by bufv_2 and removed bufv_2 instances.
     - A gated buffer, buf_2, joins the library, and before every resizer step the platform marks the nets on
       bufv_2 pins ``dont_touch``.
     - Not built yet. Comes with buf_2 (issue 17, step 5), listed in ``signoff/pending``. Until then
       ``flow/ignis/no_buffer.tcl`` leaves the resizer's repairs and the clock tree out.
   * - DR-27
     - serious
     - A row with ccs_4 at 0 um, bufv_2 at 14.40 um and 11.04 um of empty sites between them read
       rows_without_ccs = 0 and ccs_reach_um = 27.84, as if the row were filled, although VGND is joined by
       abutment alone and the bufv_2 run reaches no switch.
     - Switch and tap reach are measured along the abutted runs of a row. A row with a run that holds a cell
       other than tap_1 and fill_1 and no ccs_4 counts as a row without a switch, and a run with no tap_1 is
       refused, because its nwell is tied to no tap.
     - ``tests/test_placement.py`` with ``tests/cases/placement/cut_track.def`` (1 row without a switch, and
       27.84 um once the gap is filled). The hand-written cases with gaps are now refused as drawn and are
       measured with their gaps filled.
   * - DR-28
     - lesser
     - ccs_4's L of 0.18 um lies on an nfet_01v8 bin edge. hsa mode takes the 0.18 to 0.25 um bin and the
       default mode the 0.15 to 0.18 um bin, so the ss off-current of the cell read 8.64 or 6.10 pA by mode.
     - The CCS gate length study gives both bins at every edge length, checks the bin that ngspice took, and
       adds 0.17 and 0.20 um inside the bins. 0.17 um has the lowest Ron x Ioff at the worse corner
       (2.59e-9 against 3.04e-9 ohm A at 0.18 um, in hsa mode), so L moved to 0.17 um, inside one bin, and
       ccs_4 was signed off again.
     - CCS gate length study (``reports/ccs_study.md``, section Simulator mode), ``tests/test_ccs_study.py``
   * - DR-29
     - serious
     - With the delay measured from the output edge's sense instead of the input's, an inverter gave
       cell_fall of -0.66 to -3.55 ns and no test failed, because every arc was positive unate.
     - A negative-unate stand-in inverter is characterised through the whole path and one delay is held to a
       hand figure. A run fails on a delay at or below minus half the input ramp, a transition that is not
       positive, or a delay that falls as the load grows. A table with unequal rows and columns is checked
       against its grid points.
     - ``tests/test_liberty.py``, with the wrong trigger planted in a subclass of the session
   * - DR-30
     - serious
     - With only the nets on bufv_2 pins kept, ORFS put gated output buffers after flip-flop Q pins, so a
       port behind fpc_1 Y or cpff_1 Q would float in sleep.
     - Every net driven by an always-on, isolation or retention output is ``dont_touch``, and a block test
       fails on a gated cell in such a net.
     - Not built yet. Comes with buf_2 (issue 17, step 5), listed in ``signoff/pending``.
   * - DR-31
     - serious
     - ``repair_antennas`` runs after the pre-routing step has filled every site and tied VGND, so a diode
       finds no site, or lands with its VGND on no net.
     - The pre-routing step inserts the switches, routes globally and repairs antennas, then places decap_4
       and fill_1 and ties VGND. No repair runs after detailed routing.
     - Not built yet. Comes with diode_2 (issue 19, step 5), listed in ``signoff/pending``.
   * - DR-32
     - lesser
     - ``repair_timing`` left negative slack with only a warning, and the routed check covers DRC and LVS
       only, so a violated SCB arc of cpff_1 would pass.
     - The block's build runs OpenSTA on the final database and fails on negative slack and on the slew or
       capacitance limits of the kept nets.
     - Not built yet. Comes with buf_2 (issue 17, step 5), listed in ``signoff/pending``.
   * - DR-33
     - lesser
     - The bin-edge note named only 0.18 um, while 0.25 and 0.5 um are edges too.
     - The study gives both bins at every edge length.
     - CCS gate length study (``reports/ccs_study.md``, section Simulator mode), ``tests/test_ccs_study.py``
   * - DR-34
     - serious
     - cpff_1's delay chain at L = 0.4 um gives a 0.29 ns pulse at tt (0.43 ns at ss), three times what the
       circuit needs. D's hold (0.180 ns at tt) then exceeds the least CK to Q (0.126 ns), so the Liberty
       says that two cpff_1 in a direct shift violate hold, and CK takes 5.98 fF, twice dfxtp_1's.
     - The pulse must be the narrowest that writes at ss under mismatch, D's hold must stay below CK to Q of
       the same Q edge at every corner, and a shift testbench gets its own row.
     - The revised cpff_1 (manual, section Retention flip-flop cpff_1): row cpff_1_shift (two extracted
       cells in a direct shift at CK edges of 0.05 and 0.15 ns, both corners, and the skew at which it first
       fails), row cpff_1_write_margin over 30 samples at tt and ``reports/cpff_1_write.md`` at ss; the hold
       margins of ``reports/char.md`` and ``tests/test_hold.py`` on the committed Liberty. CK takes 4.43 fF,
       over the 4.0 fF target, listed in ``signoff/pending``.
   * - DR-35
     - serious
     - Gated cells are characterised with VGND at 0 V and nothing said so. With VGND on one extracted
       ccs_4, CK to Q came out 5 to 19 ps slower than the Liberty at both corners.
     - The manual states the condition and gives each gated cell's delay and constraint ratios with VGND
       held at the bounce budget. The block's timing step derates late paths by the largest delay ratio.
     - The manual's section VGND of the tables and ``reports/derate.md`` (``make derate``);
       ``tests/test_derate.py`` holds the shift of CK to Q within a fifth of a deck of its own at both
       corners, and a row of two cpff_1 on one ccs_4 below the held figure. The block's timing step comes
       with issue 17, listed in ``signoff/pending``.
   * - DR-36
     - serious
     - signoff's extraction with wire resistance fails on cpff_1 and bufv_2 alone, because Magic splits the
       untied well and leaves pieces off VPWR. A tapped row passes with ``row = false``.
     - Row cells stay on C-only extraction, and acc8 is signed off with ``parasitics = "rc"``, its
       ``ports`` and its own ``joined``, never VGND.
     - pex check of every row cell with C only (CB-5). acc8 at step 8, listed in ``signoff/pending``.
   * - DR-37
     - lesser
     - An rc extraction of a tapped row puts 1.87 and 2.67 kohm of poly between cpff_1's CK pin and its pass
       gates, which the cell's C-only sign-off never sees, and adds 8 to 12 ps to CK to Q.
     - CK reaches the pass gates on li1, and the manual gives the pin-to-gate resistance from an rc
       extraction of a tapped row.
     - Bench cpff_1_ck on the rc extraction of cpff_1_row and row cpff_1_ck_resistance (at most 1 kohm),
       the manual's section CK resistance; ``tests/test_resistance.py``. CK now runs on a met1 strap with li1
       drops, 542 ohm to the farthest gate.
   * - DR-38
     - serious
     - The sampling pulse follows the CK slew. The shortest chain that writes under mismatch at ss needs a
       longer delay at a 1.0 ns clock edge than at 0.01 ns, and at ff and -40 C a short chain fails to
       write.
     - The cell states its largest CK transition (Liberty ``max_transition`` on CK, which the platform's
       clock tree respects) or buffers CK inside, and the pulse is sized at the largest allowed slew.
     - CK's ``max_transition`` is 0.15 ns in both Liberty files, and the platform's clock limit reads it
       (manual, section Clocked cells); row cpff_1_write_margin (VGND at the budget, CK edge 0.15 ns, 30
       samples at tt) and ``make write-margin`` at ss (``reports/cpff_1_write.md``).
   * - DR-39
     - serious
     - With a pulse that writes at a 1.0 ns clock edge, D-rise hold at tt and 0.01 ns (181 ps) exceeds CK to
       Q rise (83 ps). With CK slew capped at 0.15 ns tt and ss pass, and ff at -40 C fails by 3 ps.
     - Hold-safe at tt and ss within the stated CK slew range; the ff corner gets its own answer when it is
       added.
     - ``reports/char.md`` (least hold margin 58.6 ps at tt, 84.8 ps at ss), ``tests/test_hold.py`` on the
       committed Liberty, and row cpff_1_shift at both corners. ff is not a corner of the library yet (manual,
       section Retention flip-flop cpff_1).
   * - DR-40
     - serious
     - With VGND held at the budget, a pulse that just writes at 0 V fails the 0-write, so a delay ratio at
       the budget would be a failed vector and not a number.
     - The pulse is sized to write with VGND held at the budget, and the derate is measured there.
     - Every derate vector of the revised cpff_1 writes with VGND at the budget at both corners
       (``reports/derate.md``), and row cpff_1_write_margin writes both values with VGND held there.
   * - DR-41
     - lesser
     - A delay derate leaves setup and hold untouched. At ss, VGND at 80 mV raises D-rise hold from 100.8 to
       117.4 ps in a schematic probe, so a launch from a quiet row into a bouncing one keeps less margin than
       the Liberty shows.
     - Setup and hold are also given at the budget, and the block's timing step derates constraint checks
       by the largest constraint ratio.
     - The constraint ratios and shifts in ``reports/derate.md`` and the manual (D hold rise at ss 0.260 to
       0.285 ns on the extracted cell). The block's timing step comes with issue 17, listed in
       ``signoff/pending``.
   * - R2-1
     - serious
     - Waking with CK parked high after a long sleep can let ck_b pulse while the delayed clock recovers, so a
       short T2 writes D into the latch. The bench stops CK low and cannot show this.
     - The retention bench must also wake with CK stopped high, D at the complement and VGND preset to its
       settled sleep level. Minimum T1 and T2 must be stated and published in the manual as sequence rules.
     - The cpff_1 retention testbench (rows cpff_1_retention and cpff_1_retention_mismatch) at the stated
       T1 = 0.5 ns and T2 = 1 ns, and its search, which found no loss down to zero (CB-1). The macro's
       wake-up comes with the retention bench at step 9, listed in ``signoff/pending``.
   * - R2-2
     - serious
     - SCB rising just after a CK rise cuts the write pulse short, and SCB falling just after one can open a
       short pulse, yet only D has setup and hold limits.
     - Setup and hold of both SCB edges against CK rise must be measured at each corner, written as Liberty
       constraint arcs and Verilog timing checks, and stated in the manual.
     - The liberty and arcs checks of cpff_1 at both corners, which simulate each setup and hold again
       and 30 % short of it; ``tests/test_cpff_1_constraints.py`` (D setup and both SCB holds against
       the bench ``cpff_1_constraint``); the figures in the manual's cpff_1 sequence rules (CB-6, CB-7).
   * - R2-3
     - serious
     - A report that counts the ungated current twice doubles the ratio and still passes, because both planned
       checks concern sleep current and the hand calculation allows a factor of 2 with only the switches.
     - One ungated and one sleep current must each match a second simulation within about 20 %. The hand
       calculation must include the always-on cells (latches, NORs, buffers and fpc_1).
     - Not built yet. Leakage benches at step 10, listed in ``signoff/pending``.
   * - R2-4
     - serious
     - At 2.7 s a simulated ns the 250 ns retention bench takes about 11 min a corner, and with the RC netlist
       and the latch_on_vgnd rerun the 2-core total comes to about 70 min.
     - The bench must be timed on the acc8 RC netlist as soon as it exists and the budget redone. The three
       accumulations must take about 10 ns each, and the bench must stop at the first lost bit.
     - Not built yet. Timing at step 8 and the bench at step 9, listed in ``signoff/pending``.
   * - R2-5
     - serious
     - With the VGND track at y = 0.415 to 0.695 um, the met1 pad or via pad of a pin on track 2 lies 0.10 to
       0.115 um from it, below the 0.14 um met1 spacing.
     - The VGND track runs from y = 0.38 to 0.65 um (0.27 um wide), 0.14 um from the GND rail and at least
       0.145 um from the pads on track 2. Pins stay on rows j = 2 to 7.
     - ``tests/test_template.py``.

Repairs after the first cells
-----------------------------

A review of the landed tap_1, ccs_4 and bufv_2 found the faults below, each in a run on that code. They
are numbered RP-1 to RP-11 in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 38 34 22

   * - No.
     - Case
     - Fix
     - Covered by
   * - RP-1
     - The CCS study ran at W = 5 um, but ccs_4 draws 1 um fingers, which fall in other model bins. At
       W = 1 um the same deck picks another gate length.
     - The study draws ccs_4 at five lengths from the template, extracts each with ``signoff extract`` and
       wire resistance, and takes the lowest Ron x Ioff of the extracted cell at the worse corner. L moved
       from 0.25 to 0.18 um. The report states the ngspice mode that its figures need, because without
       ``ngbehavior=hsa`` the ss off-current reads 29 % lower.
     - CCS gate length study (``python -m ignis.ccs_study``), ``tests/test_ccs_study.py``
   * - RP-2
     - ccs_4 was signed off on a C-only extraction, so the resistance of its li1 and licons was left out of
       its on-resistance. With ``parasitics = "rc"`` the cell read 416 ohm at tt and 614 ohm at ss, over the limit of 600 ohm.
     - ccs_4 is signed off with ``parasitics = "rc"``. It was redrawn with five fingers of W = 1.08 um at
       L = 0.18 um, source strips 0.41 um wide and a met1 strap with three mcons on each drain, and reads
       242 and 351 ohm. A VPWR-to-VGND capacitor in its upper half was simulated and left out (library
       manual, section Decoupling in ccs_4).
     - spec rows ccs_4_ron and ccs_4_ioff with ``parasitics = "rc"``
   * - RP-3
     - The template loader accepted ``well.implant_edge = 1.70``, ``ccs.l = 0.10``,
       ``rails.li1_width = 0.05``, ``pins.x_first = 0.50`` and ``site.width = 0.46``, and
       ``grid.manufacturing = 0`` ended in a ZeroDivisionError. The pin rows had their own pitch apart from
       the met1 tracks, and several keys were never read.
     - Each case is refused with its key named. Pin rows are met1 tracks, the contact row is a template key,
       and every key is read. The checks against the drawing rules moved to ``ignis.layout.fit``, so
       ``ignis.template`` no longer imports the drawing layer.
     - ``tests/test_template.py``
   * - RP-4
     - ``[devices]`` was never read, so ``nokit_fd_pr__nfet_01v8`` as a device passed ``make cells``,
       pytest and sign-off.
     - A device must be one the generators draw and of the kind its key names. Generators draw the
       threshold implant of the template's device for each role, and every transistor of a schematic must
       be the device of its cell's role.
     - ``tests/test_template.py``, ``tests/test_cells.py``
   * - RP-5
     - A syntax error, a string value or a missing key in the drawing rules ended in a Python traceback.
     - The rules file is read through a checked reader on first use, which names the file and the key, and
       ``python -m ignis.cells`` exits with status 2.
     - ``tests/test_rules.py``
   * - RP-6
     - The output pin of bufv_2 (x = 1.555 to 1.725 um) could not hold an mcon on any point of the pin
       grid, so its access depended on a router's via pad.
     - A signal pin is refused unless a whole mcon fits on a point of the pin grid. bufv_2's output column
       moved onto li1 column 3.
     - ``tests/test_cells.py`` (every cell)
   * - RP-7
     - Tests that passed real defects: the worse-corner choice of the CCS study could turn from max to min,
       the Ron bounds spanned a factor of 100, a grid test could not fail, and tests restated constants.
     - The worse-corner choice and the pick of the study are functions, tested with unequal values in both
       orders. A corner run is held within 10 % of a one-transistor deck that the test writes. The grid
       test and the restated constants are gone, and the LEF symmetry test uses a template that changes
       the symmetry.
     - ``tests/test_ccs_study.py``, ``tests/test_cells.py``
   * - RP-8
     - The cell list was typed in three places, ``make cells`` failed without ``cells/<cell>/``, and the
       generator protocol was written down nowhere.
     - One list, ``ignis.cells.LIBRARY``, with a descriptor for each cell, documented in the library
       manual. The Makefile names no cell, the LEF writer takes SYMMETRY and the site from the template, and
       the sign-off configuration is tested against the list.
     - ``tests/test_cells.py``
   * - RP-9
     - Two ``make cells`` at once in one clone failed 2 times in 40 on a shared temporary file.
     - Every output is written to a unique temporary file in its folder and renamed.
     - ``tests/test_cells.py`` (a stale temporary in the way, and two writers at once)
   * - RP-10
     - ``signoff/pending`` left out the comparison with sky130hs and the parts planned for the next release.
     - Rows for the comparison, the spare-gate cells, the charge-recycling switch cells and the hot
       fast-corner leakage sweep.
     - ``signoff/pending``
   * - RP-11
     - The README did not say where the GDS lands, how to view it, where the sign-off logs are, or that
       ``make test`` exits 0 on SIGNOFF OPEN.
     - The README says each.
     - none needed

Repairs after the routed block
------------------------------

A probe of the routed block's landing, run from outside the project, found the faults below (DR-27 to DR-29
and DR-33 are in the table above). Each repair has a test that fails on the code before it, or whose
docstring says why it cannot. They are numbered RP-12 to RP-21.

.. list-table::
   :header-rows: 1
   :widths: 6 38 34 22

   * - No.
     - Case
     - Fix
     - Covered by
   * - RP-12
     - bufv_2 declared two primary grounds, GND and VGND.
     - Vigilant cells follow the kit's always-on cells: GND is ``backup_ground``, the VGND feed-through
       ``primary_ground``, and every signal pin relates to GND. OpenSTA, Yosys and OpenROAD read the result
       without a warning, and the block still passes the routed check.
     - ``tests/test_liberty.py``
   * - RP-13
     - ``cell_leakage_power`` was the worst state, where the kit's Liberty gives the mean.
     - The mean over the input states. Every state keeps its own ``leakage_power`` group.
     - ``tests/test_liberty.py`` (unequal states in both orders)
   * - RP-14
     - A planted doubling of bufv_2's ``max_capacitance`` to 0.32 pF, past its last load of 0.16 pF, passed
       every test and the sign-off.
     - ``max_capacitance`` is taken from the last load index of the pin's own tables.
     - ``tests/test_liberty.py``
   * - RP-15
     - The one delay template declared loads of 0.5 to 80 fF while bufv_2's tables carry 1 to 160 fF.
     - One template pair for each drive, holding the indices that its tables use, and a table whose shape
       does not fit its indices is refused.
     - ``tests/test_liberty.py``
   * - RP-16
     - The placement check took a DEF cut before ``END DESIGN`` and a switch netlist of another kit's device
       (``nokit_fd_pr__nfet_01v8`` gave 10.80 um of switch width).
     - Both are refused, and the switch device must be the template's. The DEF's ``UNITS DISTANCE MICRONS``
       was already read, and a test at 2000 holds it.
     - ``tests/test_placement.py``
   * - RP-17
     - ``make platform`` wrote ``ccs_reach_um {-50}`` from a negative limit, and a non-UTF-8 limits file,
       template or cell LEF gave a traceback.
     - A reach limit that is missing, zero or negative is refused, every input is read before the first
       write, and each fault is one line naming the file, with exit code 2.
     - ``tests/test_platform.py``
   * - RP-18
     - ``python -m ignis.cells`` with a folder as ``--template`` or ``--rules``, an empty, cut or garbled
       template, a garbled rules file or ``poly_width = 150`` gave a traceback or a message without the path.
     - One line naming the file and the fault, exit code 2. Every template check names the template, and a
       rule of 5 or more is refused as a value that is not in um.
     - ``tests/test_errors.py``, ``tests/test_template.py``, ``tests/test_rules.py``, ``tests/test_spec.py``
   * - RP-19
     - ``python -m ignis.char`` gave a traceback on a missing or garbled Verilog model, and ``--commit``
       wrote lib/ and two Verilog models before failing on a third. A netlist of an unknown device listed
       the vectors that never ran ahead of ngspice's own error.
     - Every input is read and checked before the first simulation and the first write, and an input fault
       exits with 2. ngspice's error line comes first.
     - ``tests/test_char_inputs.py``
   * - RP-20
     - A failing ``make block`` printed only ``Error 2``, because the timing macro exited before the
       caller's ``||``. Two ``make block`` in one clone raced on ``build/block.log``, and long steps printed
       nothing for a minute or more.
     - The macro keeps the step's status, the block runs one ORFS stage at a time and names a failing stage
       with the end of its log, a lock stops a second ``make block``, every timed step prints a line every
       20 s, and the characteriser prints a line for each session.
     - ``tests/test_make.py``, ``tests/test_char_inputs.py``
   * - RP-21
     - A session spent most of its time loading models, 9.4 s for a ``.lib`` line against 0.33 s for the
       section's own cards.
     - The section's cards are taken from the kit's library at run time. The Liberty of bufv_2 is unchanged
       to the last digit.
     - ``tests/test_ngspice.py``, ``reports/char.md``

Findings of the cpff_1 testbenches
----------------------------------

The testbenches of cpff_1 gave the findings below. Each names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 34 22

   * - No.
     - Case
     - Fix
     - Covered by
   * - CB-1
     - R2-1 did not appear on the cell. With CK stopped high, ckd follows the risen VGND and holds the
       NOR output low while SC rises, so the extracted cell kept its data with T2 down to 0 at both corners,
       and with SCB falling 2 ns before SC rose. T1 down to 0 kept it too.
     - T1 = 0.5 ns and T2 = 1 ns are stated with margin over the NOR settling (0.08 and 0.12 ns) and one
       cell's VGND settling (0.04 and 0.05 ns). T2 still matters once CK runs during warm-up, and the
       macro bench restates both with a row's VGND.
     - Row cpff_1_retention and the search in ``benches/cpff_1_retention.sp``; ``tests/test_cpff_1.py``
       plants a loss below a known T1 and T2 in a stand-in cell and checks the bracket.
   * - CB-2
     - 13 of 30 mismatch samples reported lost data. Their operating point left Newton for gmin stepping,
       which drops the nodesets, so the settled copies started from the latch's metastable point.
     - The operating points start with ``itl1=1000``. A latch that settles in the other state still counts
       as lost data in the retention testbench and voids the leakage run.
     - Row cpff_1_retention_mismatch (30 samples, 0 errors)
   * - CB-3
     - A sampling pulse of 0.10 ns at ss_100C_1v60 (delay inverters at L = 0.15 um, schematic probe
       during sizing) did not write the latch.
     - The delay inverters are drawn at L = 0.4 um. The extracted cell's pulse is 0.29 ns (tt) and
       0.43 ns (ss).
     - ``benches/cpff_1_clk_q.sp`` (figure pulse_ns); row cpff_1_retention writes 0 and 1 at both corners
   * - CB-4
     - At ss_100C_1v60 the diffusion junctions of the drawn cell carry most of its sleep current (27.0 and
       28.7 pA, against 7.4 and 9.4 pA from the same netlist without diffusion areas), so a hand sum of
       channel off-currents holds only at tt.
     - The hand check is made at tt_025C_1v80, where it agrees within 6 %, and the manual gives the ss
       figures with their cause.
     - ``tests/test_cpff_1.py``
   * - CB-5
     - With ``parasitics = "rc"`` the sign-off's extraction of cpff_1 failed with "port VPWR lacks 4
       pfet_01v8 body, 5 pfet_01v8_hvt body and 1 more". The nwell has no tap inside the cell.
     - cpff_1 is extracted with coupling capacitance only. The CK poly line (about 2 kohm) adds a few ps
       that the netlist leaves out.
     - pex check of cpff_1
   * - CB-6
     - At ss_100C_1v60 the extracted cell writes nothing with a 1.5 ns CK edge (20 to 80 %), and still
       writes at 1.45 ns: the pass stacks open on a clock only some 0.4 V above their threshold before
       ck_b closes them.
     - The clock axis of cpff_1's tables, and CK's ``max_transition``, stop at 1.0 ns, so timing analysis
       flags a slower clock edge.
     - ``make lib`` (a clock edge past the table is a max_transition violation in OpenSTA)
   * - CB-7
     - At the middle of the tables the hold of the SCB fall is negative at both corners (-0.037 ns at tt),
       so SCB falling after the CK rise opens no pulse that writes; with a sharp SCB edge or a slow clock it
       turns positive (up to 0.10 ns at ss). SCB rising up to 0.09 ns (tt) after the CK rise cuts the pulse
       short, which the hold of the SCB rise bounds.
     - Both SCB edges carry setup and hold in Liberty and ``$setuphold`` in the Verilog model.
     - The arcs check of cpff_1 and ``tests/test_cpff_1_constraints.py``
   * - CB-8
     - D's hold (0.14 to 0.18 ns at tt) is close to or above the fastest clock to Q (0.126 ns at 0.01 ns
       and 0.5 fF), because the cell samples through its whole pulse. The block's reg_0 to reg_1
       has 0.023 ns of hold slack at tt with an ideal clock.
     - Stated in the manual. The block's build does not check hold yet; that comes with its timing check
       (DR-32, issue 17).
     - OpenSTA on the routed block's final database with each corner's Liberty (run for this release)
