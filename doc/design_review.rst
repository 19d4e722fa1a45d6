Design review
=============

Ectal's latches keep their state in DICE and Iso-DICE storage, and the Rust core lays every cell out from its hand-written netlist on our 12-track template. Two reviews of the plan in "Ectal architecture" came before any latch was built, a third after the DICE latch, and a fifth after probes of the Iso-DICE on 14 tracks. This page is our record of them, with the test or run that covers each finding and where it stands.

So far we build the layout path, the DICE latch ectal_dice_1, three simple cells (ectal_inv_1, ectal_tap and ectal_fill_1) and the layout bench. Where a covering test belongs to a part that is not built yet, an ``unbuilt:`` row stands in signoff/pending until that part lands, and the part's description carries the rule given here.

First review
------------

The findings are those of the plan's "Design review" document. We rate a finding high where a cell would fail signoff or lose its data, medium where a check or a run could not do its job, and low where only a figure or a cross-check suffers.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 7 24 23

   * - id
     - finding
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R1
     - The device regions break the implant and poly end-cap rules.
     - With the first pSD edges and regions, an n-channel gate sat 0.09 um from pSD (pSD.j, pSD.d) and pSD covered p-channel Activ by only 0.03 um (pSD.c, pSD.i).
     - high
     - pSD now ends 0.03 um beyond each ring's Activ and the regions moved inwards, as the template in "Ectal architecture" gives them. The template check covers pSD.c, pSD.d, pSD.i, pSD.j and Gat.c with Gat.d.
     - Built. The template check in the Rust core has a test just past each of these rules, and signoff's drc and abutment run on ectal_inv_1, ectal_tap and ectal_fill_1. Each later cell gets the same two checks when it is built.
   * - R2
     - Iso-DICE corrupts q1 at the closing edge.
     - With one clock pair and D = 0, CLKB rises before CLK falls. mn3 passes the rising CLKB into w4 and mnck, still on, passes it to q1, which is lifted to 0.33 to 0.46 V at tt.
     - high
     - GATE drives a chain of four inverters in the cell. mpck and mnck take the early pair (CLK, CLKB), while the sources of mp3 and mn3 and the w3 and w4 feedback take the late pair (CLKd, CLKBd).
     - The Iso-DICE cell. Its schematic bench (tests/cases/isodice_sizing, edge deck) keeps q1 within 18 mV of its rail at the closing edge at tt and 17 mV at ss, for both stored values (doc/ectal_isodice_1.md). signoff's logic check waits for the extracted cell, which the generator cannot route yet. Row ``unbuilt:ectal_isodice_1``.
   * - R3
     - q1 of the Iso-DICE latch is dynamic while the latch is closed.
     - Both off isolation devices leak q1 towards w3 and w4, which hold its inverse. A stored 0 is lost within the 1 ms hold and q1 upsets at a few fC.
     - high
     - None in ectal_isodice_1, because it is the paper's circuit with only the edge ordering added. We measure and list the misses, and a statically held variant is studied as a separate cell.
     - The hardening study. hold_isodice, hold_isodff, qcrit_isodice and qcrit_isodff stand in signoff/pending with their measured values. Row ``unbuilt:ectal_isodice_q1``.
   * - R4
     - The strike run does not catch the mpck-cut fault.
     - With D held from time 0 the cut cell starts with Q = 1 from its operating point, so w3 and w4 strikes upset neither the clean nor the cut cell.
     - medium
     - Every strike run writes the opposite value first. The fault has two entries, one failing lvs and one failing spec:isodice_w3w4.
     - The Iso-DICE cell for the lvs entry and the hardening study for the strike entry. Rows ``unbuilt:fault_mpck_cut_lvs`` and ``unbuilt:fault_mpck_cut_strike``.
   * - R5
     - The hand check of critical charge cannot hold.
     - For n1 of ectal_dlat_1, C VDD/2 gives 2.7 fC while the strike needs 8.2 to 12.5 fC, because the feedback restores the node during the strike.
     - low
     - A second simulation strikes the same node with an independently written piecewise-linear pulse of the same charge and must agree within 10%.
     - The hardening study, in its unit test. Row ``unbuilt:study_seu``.
   * - R6
     - The simulation budget was too low.
     - The plan gave the study 15 core-minutes. Its fixed run counts at a 1 to 2 ps step need about 60, and CI would pass 60 minutes on 2 cores.
     - high
     - The budget is run counts times measured run times, as "Ectal architecture", Build, CI and budgets sets it out. There is no fixed small step, characterisation takes signoff's simulator options, the study takes ngspice's defaults after one comparison, and each job runs in one session with warm-started searches.
     - CI budget. The first sequential-cell issue measures run times on extracted netlists, and CI prints the time of each step. Row ``unbuilt:budget``.
   * - R7
     - The 1 ms hold runs cannot finish with a strike run's step.
     - At a 1.86 ps step a 1 ms run takes 5.4e8 steps, about 41 hours.
     - medium
     - The hold benches have their own time control, a 1 us step over 1 ms with the write edges as breakpoints.
     - The hardening study, in the hold benches. Row ``unbuilt:study_hold``. Our hold runs below use this control.
   * - R8
     - Faults rerun whole benches on one core at the end of the run.
     - The mpck strike fault would rerun seu_isodice at both corners, which takes 10 to 14 minutes.
     - medium
     - Two-node cases have their own pair benches of four runs, and each fault rebuilds only its cell.
     - CI budget, in the time of the faults check. Row ``unbuilt:budget``.
   * - R9
     - POF cannot rank the hardened cells.
     - The draws stop at 20 fC, so every cell whose nodes meet the target reads POF = 0.
     - low
     - POF stays as the paper's figure, and the hardened cells are ranked by qcrit_min_fC.
     - Characterisation, in the datasheets and the comparison with the kit's cells. Row ``unbuilt:compare``.
   * - R10
     - Row ends break the well and implant enclosure of the rings.
     - A DRC run of the template prototype failed NW.e and pSD.c1 at both ends of every row while NWell and pSD ended at the cell sides.
     - high
     - NWell and the ring pSD reach past each cell side by NW.e and pSD.c1 (template keys side_overhang_nwell and side_overhang_psd). Our first signoff run of ectal_inv_1 then failed pSD.c, because a p-channel Activ half Act.b from the side had only 0.135 um of pSD beside a tap. The p-channel region's pSD now reaches 0.075 um past each side (side_overhang_psd_p_region), and the template check tests it just past pSD.c.
     - Built. signoff's drc and abutment run on ectal_inv_1, ectal_tap and ectal_fill_1.

Second review
-------------

The second review filed three cases against the latches, R11 to R13. Our schematic runs confirmed all three (see the cases below), and "Ectal architecture" then changed the Iso-DICE latch, holding q1 with a keeper. Our runs of the changed circuit found R14, and one more reviewer of the changed plan found R15 to R18. The table gives each finding in our words with the test or run that covers it. Severity follows the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 7 24 23

   * - id
     - finding
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R11
     - The paper's floating q1 can never meet the hold and critical-charge rows of the Iso-DICE cells.
     - With GATE stopped low after writing 0, the schematic loses the value after 461 us at tt and 36 us at ss, and 4.2 fC on q1 flips it, against 1 ms and 20 fC.
     - high
     - ectal_isodice_1 and both latches of ectal_isodff_1 hold q1 with a C-element keeper from q0 and q2 (mpk1, mpk2, mnk1, mnk2). The floating circuit stays only as a study netlist.
     - The Iso-DICE schematic testbench (tests/cases/isodice_sizing) at the chosen widths, keeper pull-up 1.70 um and pull-down 0.93 and 0.94 um. It loses no value in 1 ms at either corner and needs 27.3 fC on q1 at tt and 24.4 fC at ss, while the floating circuit loses a stored 0 after 285 us at tt and 35 us at ss and upsets at 2.5 fC. hold_isodice and qcrit_isodice after extraction, and the flip-flop, are not built. Rows ``unbuilt:ectal_isodice_1`` and ``unbuilt:ectal_isodice_q1``.
   * - R12
     - Q may move at every opening edge with D unchanged.
     - When GATE rises with Q = 1, mpck and mnck turn on while the w3 and w4 feedback still holds the inverse of q1, and q1 falls to 0.57 V before CLKd rises.
     - medium
     - The keeper holds q1 through the overlap. Every hardened cell has an edge bench that holds Q within 0.12 V of its rail after either clock edge at both stored values.
     - Spec rows edge_dice, edge_isodice and edge_isodff. The DICE schematic runs of doc/ectal_dice_1.md give 0.12 mV at tt and 0.14 mV at ss, and the Iso-DICE runs of doc/ectal_isodice_1.md give 0.38 mV at tt and 0.33 mV at ss, while q1 itself moves by up to 125 mV at the opening edge. The edge benches are not built, so these rows stand under ``ectal:spec`` in signoff/pending.
   * - R13
     - Neighbouring DICE nodes struck together upset the latch as well.
     - q0 raised at its p-channel drain and q1 lowered at its n-channel drain turn off mn5 and mp3, and q2 and q3 follow. Every neighbour pair upsets at 10 fC for one stored value.
     - high
     - All six pairs of q0 to q3 are sensitive pairs in both latches, spaced between every diffusion of one node and every diffusion of the other.
     - Built for ectal_dice_1. The placer keeps the six pairs apart, the generator checks the drawn distance before routing, and the layout bench (scripts/layout_checks.py) measures spacing_ectal_dice_1_um on the GDS for node_spacing_dice. signoff cannot run that bench yet, so ``make layout-check`` judges the row in its place. The fault ``placer_without_spacing_dice`` plants a placer without the constraint, and the rebuild fails at the generator's check. node_spacing_isodice and node_spacing_isodff wait for their cells.
   * - R14
     - With the keeper, cutting mpck's drain from q1 no longer shows in a strike run.
     - A schematic copy with the cut writes both values in 0.31 ns through the keeper and keeps 24.1 fC on q1 (24.7 fC intact), and w3 and w4 struck together still do not upset it.
     - medium
     - None in the design, because we never weaken a design so that a fault gets caught. LVS catches the cut. The strike entry is planted and stays listed with the cut copy's figures.
     - The two mpck ``[[fault]]`` entries. Not built. Rows ``unbuilt:fault_mpck_cut_lvs`` and ``unbuilt:fault_mpck_cut_strike``. At the chosen widths a schematic copy with the cut keeps 27.0 fC on q1 at tt and 24.1 fC at ss (27.3 and 24.4 intact), and w3 and w4 struck together still do not upset it (doc/ectal_isodice_1.md, The mpck cut).
   * - R15
     - The mpck-cut fault may never be planted.
     - mpk2 and mpck both have q1 as drain, so the placer may give them one junction. A router patch that leaves out mpck's drain then either cuts nothing or cuts the keeper's drain too.
     - medium
     - The cut goes into the generator's copy of the netlist, with mpck's drain on a net of its own before placement, while LVS still compares with the clean CDL.
     - The mpck ``[[fault]]`` entry against lvs. Not built. Row ``unbuilt:fault_mpck_cut_lvs``.
   * - R16
     - The mpck strike entry would rerun the whole critical-charge bench for a known result.
     - Failing spec:qcrit_isodice reruns about 800 runs, against 8 core-minutes for all faults. The flip-flop's strikes in both clock phases also make 36 critical-charge cases, not 24.
     - medium
     - The strike entry fails spec:isodice_w3w4, a pair bench of eight runs a corner, and the budget counts 36 cases and the schematic study, about 95 core-minutes.
     - The time of the faults check, printed by CI. So far the check holds only ``placer_without_spacing_dice``. Row ``unbuilt:budget``.
   * - R17
     - The spacing would miss diffusions that act as q0 and q2 while the latch holds.
     - With CLK low, mn4, mp5, mn7 and mp6 conduct, so f0n and f0p act as q0 and f2n and f2p as q2. In a strip with q0 and q2 2.0 um apart, f0n and f2n stand 1.38 um apart.
     - high
     - Each storage node's diffusions include those joined to it through a device that conducts with the clock stopped. cells/CELL.toml lists them under ``joined``, and placement and the layout bench both use the union.
     - Built for ectal_dice_1. A unit test of the Rust core derives the joined sets again from the netlist and the stopped clock, and a layout bench test measures a fixture whose joined diffusion stands 1.67 um from the other node while the node itself stands 2.01 um away.
   * - R18
     - The study would credit parasitics to the keeper, and cannot give POF for the floating circuit.
     - POF needs w_i from a layout, which the floating circuit lacks, and its schematic figures would stand beside extracted ones.
     - low
     - ``make study`` compares the two circuits schematic against schematic, and gives no POF for the floating circuit, saying why.
     - doc/study.md. Not built. Rows ``unbuilt:study_seu``, ``unbuilt:study_pair`` and ``unbuilt:study_hold``.

Cases R11 to R13 on the schematic
---------------------------------

We ran the shortest schematic simulation that would show each of the first three cases (see Schematic runs). The figures below come from the decks named with them, at the plain sizes of those runs and before the keeper.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - case
     - what the simulation showed
     - held
   * - R11. The floating q1 of the Iso-DICE cells can never meet hold_isodice, qcrit_isodice, hold_isodff and qcrit_isodff.
     - hold_isodice_tt loses a stored 0 after 461 us with q1 at 0.66 V at 1 ms, and keeps a stored 1 with q1 sagging to 0.65 V. hold_isodice_ss loses a stored 0 after 36 us and keeps a stored 1 at 0.72 V. qcrit_isodice_q1_tt upsets Q with 4.2 fC on q1 for a stored 1 and 4.8 fC for a stored 0.
     - Yes, for ectal_isodice_1. We did not simulate the flip-flop, whose latches have the same q1.
   * - R12. Iso-DICE outputs glitch at every opening edge, even when the data has not changed.
     - opening_isodice_tt with D unchanged pulls q1 down to 0.57 V from a stored 1 and up to 0.61 V from a stored 0 until CLKd and CLKBd move. Q stays at 1.19 V and 0.002 V, so it moves by 12 mV at most. The same runs move q1 by less than 0.06 V at the closing edge.
     - In part. q1 is pulled to mid-rail as the case says, but Q does not glitch at these sizes.
   * - R13. The spacing rule omits neighbouring DICE nodes.
     - pair_dice_tt in the stated state (q0 = q2 = 0, q1 = q3 = 1) upsets on q0 with q1 at 20 fC and at 10 fC, and on q0 with q2 at 20 fC but not at 10 fC. No single 20 fC strike upsets. Over both stored values every neighbour pair upsets at 10 fC for one of them, while q0 q2 and q1 q3 do not upset at 10 fC.
     - Yes.

Schematic runs
--------------

The decks and netlists are in tests/cases/review2, and ``tests/cases/review2/run.sh`` runs each deck in its own folder under build/review2 and prints its figures as "deck.name = value". The whole set takes about 45 s on one thread.

The netlists follow the device tables of "Ectal architecture", The DICE latch and The Iso-DICE latch, with the kit's sg13_lv_nmos and sg13_lv_pmos. Every device has the same plain size, nmos w 0.50 l 0.13 and pmos w 0.74 l 0.13, the clock chain and the output buffer included. Q drives a 2 fF load that stands in for one gate.

Strikes follow "Ectal architecture", Hardening study. Each is a double-exponential current between the node and VSS with tau_a 50 ps and tau_b 15 ps, signed to drive the node away from its stored value. A run writes the opposite value first and then the value under test, GATE falls at 2.5 ns and the strike starts 1 ns later. Q on the wrong side of VDD/2 at any time in the 3 ns after the strike starts is an upset. The strike sources name the node inside the cell instance (x1.q1), which ngspice 45 accepts on the schematic. The q1 search bisects 0 to 40 fC in eight steps, so its result is within 0.16 fC.

The hold runs keep GATE low and D at the stored value for 1 ms with a 1 us step. They use gear integration, because the trapezoidal rule stops with a time step too small once a stored 0 drifts past the buffer threshold. One comparison with a 0.1 us step put the tt loss of a stored 0 within 1% of the 1 us figure.

Third review
------------

The DICE landed, and a probe of the generator on a 42-device Iso-DICE netlist did not route. "Ectal architecture" then changed the placement tie-breaks, added order retries, built each cell once in CI and set a layout budget, and one more reviewer read the changed plan. The table gives the findings with the repairs that answer them, the order search (R19, R20) and the build (R21 to R23).

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 7 24 23

   * - id
     - finding
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R19
     - The tie-breaks were solver time-outs, and a retry could not reach the widening.
     - The DICE's share and order solves ended FEASIBLE at their limits of 60 and 30 deterministic s on every build. A retry that forbade the order would end FEASIBLE at its limit, UNKNOWN or INFEASIBLE, and each failed the cell before one more site was tried.
     - high
     - The width of each row is proven first, OPTIMAL only. The order is then a decision question in ascending width from that width, with at least the shared gate lines that cells/CELL.toml states, and its first answer is taken. Both rows stand on one sequence of gate line positions, each holding one finger of each row at one x, which is how the routed DICE order stood. INFEASIBLE moves to the next width, and UNKNOWN fails the cell. Where routing does not settle, the order is forbidden and asked again, at most two orders a width and one more site. Each net's routing model is a decision question too, with no objective, so it no longer ends FEASIBLE at its limit.
     - Unit tests of the Rust core: an order that does not route followed by one that does at the same width, a cell that routes only one site wider, a cell that never routes within the counts and fails naming both, other routing failures that are not retried, shared lines that the least width cannot hold (crossed_stacks, three lines one site wider than one), and more lines than the gate nets allow, failing named. ectal_dice_1 routes on its first order at 19 sites, every solve OPTIMAL.
   * - R20
     - The layout budget left out routing and retries.
     - The placement budgets alone took 12.7 of 15 core-minutes. One unsettled Iso-DICE routing of 400 rounds is about 2.3 minutes of one core, and no count bounded the attempts. The DICE's width proofs alone took 45 deterministic s against a budget of 40.
     - medium
     - At most four routing attempts a cell. The DICE is held to 60 deterministic s of placement, and its build line and report give every solve with its time, the orders tried and the width at which it routed.
     - The build line of ectal_dice_1: 46.7 deterministic s of placement, one order, 83 s of wall time on our eight-core machine. ``make bench-generator`` on the 42-device benchmark, which does not route yet (row ``miss:isodice_uniform_routes``).
   * - R21
     - The faults line of the budget left out the Iso-DICE builds and the searches on the input junctions.
     - Two placer entries that each placed a clean and a faulted copy, three Iso-DICE builds and about 860 junction runs come to about 143 core-minutes against the 105 planned.
     - medium
     - Each placer entry places its cell once, in the faulted copy, and its command runs the drawn-spacing check on that placement's report. The clean copy's command reads the main build's report, so it places nothing. Each cell is built once in a CI run, in a make job of its own, and unit tests place and route small fixtures only.
     - The faults check time and the step times that .ci/run prints. The entry ``placer_without_spacing_dice`` builds with ``make place`` and judges with ``scripts/report_check.py --spacing``. Row ``unbuilt:budget`` stays until the Iso-DICE builds and the junction runs exist to be timed.
   * - R22
     - The placer faults could not fail the spacing row that the faults table named.
     - signoff cannot run the layout bench, so spec:node_spacing_dice is void, and the DICE without its pairs does not route, so no GDS exists to measure. A command that read build/gds would read the clean cell copied into the faulted copy and pass.
     - high
     - The entries fail the generator's drawn-spacing check on the placement report of the faulted copy, which names the pair. ``make`` checks that the drawn figure agrees with the layout bench to the grid on every built cell, and the bench itself fails on its fixture at 1.99 um.
     - The placer ``[[fault]]`` entry of the DICE in signoff's faults check, the report check in ``make``, and the tests of scripts/report_check.py (a placement report 0.68 um apart fails and one at 2.00 um passes). The Iso-DICE entry waits for its cell, row ``unbuilt:fault_placer_spacing``.
   * - R23
     - The stand-in checks might not run in CI.
     - A ``make`` that only built the views and ran signoff would end OPEN with exit 0 while voiding the layout rows, so a cell with q0 and q1 1.9 um apart would pass. A report check inside ``make test`` finds no report on a clean clone.
     - high
     - ``make`` runs ``make layout-check``, the report check and ``make lef-check`` after the layouts and before ``signoff run``. Each cell's report carries the digest of its GDS, and a missing, foreign or stale report fails.
     - The Makefile's ``signoff`` target, which needs all three checks, and tests/test_report_check.py (a missing report, a report of another cell, a digest of another GDS, a placement report given as a whole build, each width solve not OPTIMAL, the bench 0.1 nm past the grid on either side, and one site off the expected width on either side).

Fifth review
------------

Probes drew the Iso-DICE on 14 tracks and found two faults of the router's clean-up, no antenna data in our LEF and no antenna rules in the shuttle check. "Ectal architecture" then added antenna data, the kit's antenna deck, a worker limit for the ngspice pool and a note on simulating the models, and one reviewer read the change. The fourth review's findings (R24 to R28) belong to the move to 14 tracks and are recorded with it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 7 24 23

   * - id
     - finding
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R29
     - The antenna deck cannot be judged like the others.
     - Its log has no completion line, and it names only five of its 31 rules as "Executing rule", so a check on the log fails every real run or passes a report with none of the metal and via ratios.
     - medium
     - The shuttle check requires each of the 31 Ant rules by name in the antenna report, and judges that the deck finished from that report and run_drc.py's exit status.
     - Built. tests/test_shuttle.py: a report with Ant.a and Ant.c but no Ant.b_Metal2 fails, so does one with an antenna violation, a missing or garbled report and a non-zero exit, and a stub log with no completion line passes. doc/shuttle.md lists the 31 rules on the demonstration block.
   * - R30
     - Antenna data cannot make the flow repair anything.
     - ORFS's repair_antennas looks for a CLASS CORE ANTENNACELL, finds none in our library, and detailed routing reruns on every violation without mending it.
     - low
     - The LEF states ANTENNAGATEAREA and ANTENNADIFFAREA for check_antennas and users' flows, the platform turns the flow's antenna repair off, and the kit's antenna deck in the shuttle check is the guard.
     - Built. The writer's unit tests (ectal_inv_1's devices give 0.2418 um2 of gate and 0.6324 um2 of drain, worked out by hand), ``make lef-check``, tests/test_make_platform.py, and check_antennas' count in doc/block.md.
   * - R31
     - The 2-core budget left out the shuttle step.
     - ``make shuttle`` ran alone after signoff on one thread, and a fourth deck lengthens it.
     - low
     - The shuttle check runs beside signoff in the same ``make -j``, since both only read the final GDS.
     - The Makefile's ``all`` target and the CI step times.
   * - R32
     - ECTAL_JOBS would not reach the benches that signoff starts.
     - signoff runs ``target/release/ectal bench seu ...`` from fixed command lines, so a pool sized by the cores takes every core.
     - medium
     - The pool takes ``--jobs N``, else ECTAL_JOBS, else the cores, and the benches inherit ECTAL_JOBS.
     - Built. Unit tests of the Rust core: ECTAL_JOBS=1 runs every job on one thread, ``--jobs`` wins over ECTAL_JOBS, and ``--jobs 0``, a garbled ``--jobs`` and a garbled ECTAL_JOBS each fail named.
   * - R33
     - The plan's Icarus note was wrong.
     - Icarus applies the models' delays at 1 ps whatever the testbench's unit, and only ``$time`` and ``#`` delays follow it. It parses ``$setuphold`` and ``$hold`` without checking them.
     - low
     - The README's section on using the views says so, and tells users to measure with ``$realtime`` or give the testbench a 1 ps unit.
     - The README.
