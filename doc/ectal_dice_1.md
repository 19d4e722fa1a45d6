# ectal_dice_1

## Design

ectal_dice_1 is a positive-level latch whose state sits in the four-node DICE storage of "Ectal architecture", The DICE latch. GATE drives a two-inverter clock buffer to CLKB and CLK, a clocked inverter writes D into q0 and q2 while GATE is high, and q1 drives Q through two inverters. All 26 devices have l = 0.13 um, and this page records how we chose their widths from schematic runs at tt and ss.

## Widths

| group | devices | width (um) |
|---|---|---|
| clock buffer | mp_clkb, mn_clkb, mp_clk, mn_clk | 0.30 |
| input clocked inverter | mp0, mp1, mp2, mn1, mn0, mn2 | 0.30 |
| q0 feedback | mp4, mp5, mn4, mn5 | 0.30 |
| q2 feedback pull-up | mp7, mp6 | 0.30 |
| q2 feedback pull-down | mn7, mn6 | 0.57 |
| q1 pull-up | mp3 | 0.90 |
| q1 pull-down | mn3 | 0.69 |
| q3 | mp8, mn8 | 0.30 |
| first output inverter | mp_qb, mn_qb | 0.30 |
| second output inverter, pull-up | mp_q | 0.78 |
| second output inverter, pull-down | mn_q | 0.30 |

Every width lies between the layout generator's limits of 0.30 um (a contact in every finger) and 1.73 um (one finger filling the device row). The total is 9.81 um, against 16.12 um for the earlier uniform widths.

Only five devices are above the minimum. With D = 1 a strike that lowers q1, or one that raises q2 and so turns mn3 on against mp3, pulls q1 down, and the output buffer passes the dip to Q. With D = 0 a strike that lowers q0 turns mp3 on against mn3 in the same way. mp3 and mn3 set how far q1 moves, mn7 and mn6 set how fast a raised q2 returns, and a wide mp_q makes the second inverter need a larger swing on QB before Q falls. Widening mp_q was cheaper than widening mp3 further. The first output inverter is best at the minimum, as shown under Other widths tried.

## Running

`tests/cases/dice_sizing/run.sh` converts cells/ectal_dice_1.cdl into a flat ngspice netlist, so every width lives in the cell's netlist alone. It runs four decks at both corners, each in its own folder under build/dice_sizing, in parallel up to one run per core with one ngspice thread each, and prints every figure as a "name = value" line. A failed ngspice run, a missing results file or a line that does not parse fails the script and names the folder. A whole run took 73 to 88 s on our eight-core machine, almost all of it in the single-strike deck.

| corner | models | supply | temperature |
|---|---|---|---|
| tt | cornerMOSlv mos_tt | 1.2 V | 25 C |
| ss | cornerMOSlv mos_ss | 1.2 V | 125 C |

| deck | what it runs |
|---|---|
| seu | single strikes at 20 and 24 fC and a critical-charge search on q0 to q3, ip and in |
| pair | q0 and q2 struck together at 20 fC |
| hold | 1 ms with GATE low after writing each value |
| edge | GATE closes, opens and closes again with D unchanged |

Strikes follow "Ectal architecture", Hardening study. Each strike run writes the opposite value, writes the value under test and closes the latch, and the strike starts 1 ns later. An upset is Q on the wrong side of VDD/2 at any time in the 3 ns from the strike start, or Q not holding the value just before GATE falls. The critical charge is found by bisection to 0.25 fC over 0 to 200 fC, with a check that twice the result also upsets. The strike runs use a maximum step of 5 ps, because the critical charges only settle at 10 ps and below (see Other widths tried). The hold runs use gear with a 1 us maximum step, and the write edges of the sources are breakpoints.

## Results

We hold the design to these requirements at both corners and both stored values. No single strike of 20 or 24 fC on q0 to q3 may upset the latch, and 24 fC is the margin for extraction. q0 and q2 struck together at 20 fC must upset both stored values, which is the specification's two-node case. After 1 ms with GATE low, Q must still be right and q0 to q3 within 0.12 V of their rails. Q must stay within 0.12 V of its rail for 2 ns after each GATE edge with D unchanged.

Charges are in fC, and "above 200" means that 200 fC did not upset. The ip and in rows are recorded only and are not a pass mark (see Input junctions).

### tt

| figure | stored 1 | stored 0 | both values |
|---|---|---|---|
| upsets from single 20 fC strikes on q0 to q3 | 0 | 0 | 0 |
| upsets from single 24 fC strikes on q0 to q3 | 0 | 0 | 0 |
| critical charge of q0 | above 200 | 24.5 | 24.5 |
| critical charge of q1 | 28.4 | 35.2 | 28.4 |
| critical charge of q2 | 26.1 | 70.6 | 26.1 |
| critical charge of q3 | above 200 | above 200 | above 200 |
| least critical charge of q0 to q3 | | | 24.5 |
| q0 and q2 together at 20 fC | upset | upset | 2 upsets |
| values lost in the 1 ms hold | 0 | 0 | 0 |
| largest distance of q0 to q3 and Q from their rails after 1 ms | 0.2 uV | 0.4 uV | 0.4 uV |
| largest move of Q after the opening edge | 0.12 mV | 0.12 mV | |
| largest move of Q after the closing edges | 0.08 mV | 0.10 mV | |
| q_disturb_v | | | 0.12 mV |
| upsets from single 20 fC strikes on ip and in, both signs | 0 | 1 (in lowered) | 1 |
| upsets from single 24 fC strikes on ip and in, both signs | 0 | 1 (in lowered) | 1 |
| critical charge of ip raised | above 200 | above 200 | above 200 |
| critical charge of ip lowered | above 200 | 146.9 | 146.9 |
| critical charge of in raised | above 200 | above 200 | above 200 |
| critical charge of in lowered | above 200 | 18.6 | 18.6 |

### ss

| figure | stored 1 | stored 0 | both values |
|---|---|---|---|
| upsets from single 20 fC strikes on q0 to q3 | 0 | 0 | 0 |
| upsets from single 24 fC strikes on q0 to q3 | 0 | 0 | 0 |
| critical charge of q0 | above 200 | 25.3 | 25.3 |
| critical charge of q1 | 24.4 | 27.2 | 24.4 |
| critical charge of q2 | 24.4 | above 200 | 24.4 |
| critical charge of q3 | above 200 | above 200 | above 200 |
| least critical charge of q0 to q3 | | | 24.4 |
| q0 and q2 together at 20 fC | upset | upset | 2 upsets |
| values lost in the 1 ms hold | 0 | 0 | 0 |
| largest distance of q0 to q3 and Q from their rails after 1 ms | 1.3 uV | 1.4 uV | 1.4 uV |
| largest move of Q after the opening edge | 0.14 mV | 0.14 mV | |
| largest move of Q after the closing edges | 0.10 mV | 0.12 mV | |
| q_disturb_v | | | 0.14 mV |
| upsets from single 20 fC strikes on ip and in, both signs | 0 | 0 | 0 |
| upsets from single 24 fC strikes on ip and in, both signs | 0 | 0 | 0 |
| critical charge of ip raised | above 200 | above 200 | above 200 |
| critical charge of ip lowered | above 200 | 167.3 | 167.3 |
| critical charge of in raised | above 200 | above 200 | above 200 |
| critical charge of in lowered | above 200 | 55.9 | 55.9 |

Every requirement is met at both corners. The limits are q1 and q2 with a stored 1 at ss and q0 with a stored 0 at tt, each less than 1 fC above 24 fC, so these widths leave no margin beyond the 24 fC that extraction is to take.

## Input junctions

ip joins the drain of mp0 to the sources of mp1 and mp2, and in joins the drain of mn1 to the sources of mn0 and mn2, so each is one junction that reaches both q0 and q2. We strike each with both signs, because each floats on one stored value and has no stored value of its own there.

The in junction is a single-node upset path of this topology, and it fails the 20 fC target at tt. With D = 0, mn1 is off and in floats at about 0.3 V at either corner while q0 and q2 hold 1. A strike that lowers in below ground turns on mn0 and mn2, whose gates sit at CLK = 0, and they pull q0 and q2 down together, which is the two-node case from one junction. This upsets the latch at 18.6 fC at tt and 55.9 fC at ss. The specification does not count ip and in as storage nodes, so this figure is no pass mark, but the datasheet and the layout review should carry it. Sizing does not cure it. In exploratory runs with the input clocked inverter at 0.40, 0.50 and 0.74 um, the tt figure rose only to 19.3, 20.0 and 22.0 fC while the ss figure fell to 36.8, 29.8 and 26.3 fC. At the uniform widths it was 38.4 fC at tt. We kept the topology as it is.

The cell's own clock nets are a single-node upset path too. A strike that lowers CLKB of the closed latch while D differs from the stored value turns on both halves of the input clocked inverter and writes D into q0 and q2 together, and it fails the 20 fC target at tt and ss after extraction. CLK and CLKB are not storage nodes, so this is no pass mark, and the seu benches do not strike them.

The ip junction needs over 140 fC at either corner and in raised never upsets, so neither is a concern at these widths.

## Other widths tried

The uniform widths of the first netlist (nmos 0.50 um, pmos 0.74 um) fail. Their least critical charge over q0 to q3 is 22.0 fC at tt and 18.9 fC at ss, both on q1 with a stored 1. A 24 fC strike upsets them twice at tt and three times at ss, and a 20 fC strike once at ss. Every device at 0.30 um fails further, with 10.0 fC at tt and 8.8 fC at ss on q1 and three upsets at 20 fC at each corner. Both passed the pair, hold and edge requirements.

We reached the chosen widths by growing, in 0.1 um steps, whichever group gained the most critical charge per unit of width, and then shrinking each group in steps down to 0.01 um while all requirements still held. These search runs used the same strike and step as the decks but bisected over 0 to 64 fC, and they covered only the limiting cases (q0 with a stored 0, q1 with either, q2 with a stored 1). Starting from the chosen widths, we then widened in turn the input clocked inverter, each half of the q0 feedback, the q2 feedback pull-up, mp_qb, mn_qb and mn_q by 0.1 um and shrank again, and none gave a smaller total. Widening the first output inverter hurts in either direction, because it moves its threshold. With mp_qb at 0.40 um, q2 with a stored 1 upsets at 21.5 fC at ss, and with mn_qb at 0.40 um, q0 with a stored 0 upsets at 22.3 fC at ss.

A maximum step of 150 ps, a twentieth of the strike window, gave critical charges up to 11 fC off. At the uniform widths it put q0 with a stored 0 at ss at 22.3 fC, against 33.6 fC at 5 ps. The figures agree within 0.25 fC from 10 ps down, and at the chosen widths 5 ps matched 2 ps and 1 ps within 0.25 fC.

## Layout

The placement first proves the least width of each device row on its own, with every diffusion of one node of a sensitive pair at least 2.0 um from every diffusion of the other. The joined diffusions f0p and f0n count with q0, and f2p and f2n with q2. It proves the width again without the pairs, which is what the spacing costs. The order is then a decision question at that width. Both rows stand on one sequence of gate line positions, each position holds one n-channel and one p-channel finger at one x, and at least nine positions are shared gate lines, as cells/ectal_dice_1.toml states. The first answer is taken, and every gate centre then moves as far left as the row spacings, the positions and the sensitive pairs allow.

| placement | sites | area (um2) | against sg13g2_dlhq_1 (30.84 um2) |
|---|---|---|---|
| with the six sensitive pairs | 19 | 45.96 | 1.49 |
| without them | 18 | 43.55 | 1.41 |

These solves come from the build line of `ectal build ectal_dice_1` in a run of `make -j8` on our eight-core machine, and the build report build/report/ectal_dice_1.json holds them. `make report-check` holds the cell to both widths.

| solve | status | variables | constraints | deterministic s |
|---|---|---|---|---|
| n-channel row width | OPTIMAL | 762 | 706 | 23.83 |
| p-channel row width | OPTIMAL | 762 | 706 | 21.70 |
| n-channel row width without the pairs | OPTIMAL | 729 | 640 | 0.39 |
| p-channel row width without the pairs | OPTIMAL | 729 | 640 | 0.23 |
| order at 19 sites with nine shared lines | OPTIMAL | 586 | 15746 | 0.52 |
| routing, each of 12 nets | OPTIMAL | 76 to 670 | 81 to 604 | 0.0012 at most |

Placement took 46.7 deterministic s in all. The routing negotiation settled after 199 rounds on the first order, and the whole build took 88 s of wall time with one solver worker.

Each pin keeps one landing for the block router's Via1 whose Metal2 column is free of other nets up to the cell's top or bottom edge. OpenROAD's router found no access to D in the routed block until then, because the cell's own Metal2 boxed in both landings of D above and below.

Positions shared by both rows are what let the cell route. A shared gate line has one poly line across both rows, and its contact can sit on any track between them. A position of two other gate nets has two lines broken between the rows, one above the other. In the order that the earlier tie-break solves returned, each of the four lines that shared no gate net stood at the x of a line of the other row, and that order routed. Where lone lines of the two rows stand a few tens of nm apart, their contacts compete for the same few tracks. A working copy that asked the same question over the two row circuits, with lone lines free, found nine shared lines in 15.4 deterministic s, and none of its four orders at 19 and 20 sites routed.

The drawn layout needed four fixes that the inverter had not shown. Where two fingers of unequal width share a junction, the wider Activ reaches Act.c (0.23 um) past its own gate, and an uncontacted junction between unequal widths stands 0.43 um between gate centres instead of 0.395 um. A net's own shapes that face each other closer than the layer's spacing are joined, and a routed island of Metal1 or Metal2 below the least area (M1.d, M2.d) is lengthened clear of other nets. A poly fill keeps Gat.d from every Activ, so that it never widens a gate. Metal2 between the pin tracks stops half a Metal2 space short of the cell side, so that mirrored neighbours abut cleanly.

## Node spacing

The layout bench (scripts/layout_checks.py) extracts the GDS with KLayout on the kit's layers, names the nets by our labels and a comparison with cells/ectal_dice_1.cdl, and measures the least distance between the diffusions of every sensitive pair, joined diffusions included. The build reports the same distance twice from the generator's own data, once as the placement model sees it, with every side of a gate at its contacted length, and once as drawn, with each shared junction reaching only to its neighbour's gate.

| source | least distance (um) | pair | diffusions |
|---|---|---|---|
| placement model | 2.000 | q0 q1 | f0n and q1 |
| generator, as drawn | 2.000 | q0 q1 | f0n and q1 |
| layout bench on the GDS | 2.000 | q0 q1 | f0n and q1 |

The figures come from the same build and `make checks`, and `make report-check` checks on every build that the bench and the drawn figure agree within the 5 nm grid. The generator refuses a cell whose drawn figure falls below sensitive_spacing before it routes, naming the pair. The bench also counts no bent gate and no supply metal that joins device terminals off the rails.

## Hardening after extraction

signoff runs the benches seu_dice, pair_dice, hold_dice and edge_dice of signoff/ectal.toml at tt and ss on the netlist that it extracts from the layout. Each is `ectal bench` with the settings of benches/harden.toml. A strike adds a double-exponential current of 50 ps and 15 ps between the node and VSS, in a copy of the extracted subcircuit, with the sign that moves the node from its stored level. Each run writes the opposite value, then the value under test, lets GATE fall, strikes 1 ns later and watches Q for 3 ns.

The table sets the extracted figures beside the schematic ones of Results. Charges are in fC, with the stored value that set each one, and "above 200" means that 200 fC did not upset either value. The figures come from `signoff sim signoff/ectal.toml BENCH` at the commit that added this section.

| figure | tt extracted | tt schematic | ss extracted | ss schematic |
|---|---|---|---|---|
| critical charge of q0 | 37.03, stored 0 | 24.5 | 55.63, stored 0 | 25.3 |
| critical charge of q1 | 37.03, stored 1 | 28.4 | 33.44, stored 1 | 24.4 |
| critical charge of q2 | 40.47, stored 1 | 26.1 | 44.53, stored 1 | 24.4 |
| critical charge of q3 | above 200 | above 200 | above 200 | above 200 |
| qcrit_min_fC | 37.03 | 24.5 | 33.44 | 24.4 |
| critical charge of ip, both signs | 127.81, stored 0, lowered | 146.9 | 140.31, stored 0, lowered | 167.3 |
| critical charge of in, both signs | 32.81, stored 0, lowered | 18.6 | 176.56, stored 0, lowered | 55.9 |
| upsets_q0q2 | 2 | 2 | 2 | 2 |
| losses after 1 ms | 0 | 0 | 0 | 0 |
| q_disturb_v | 3.8 mV | 0.12 mV | 3.6 mV | 0.14 mV |

Every row of the specification for the DICE holds at both corners. The extracted cell needs more charge than its schematic, because the wiring adds capacitance to every node. The in junction, which fails the 20 fC target on the schematic at tt, needs 32.8 fC after extraction. Q moves further at the clock edges after extraction, through the coupling of GATE and the clock nets to Q, and stays well inside the limit.

### Time step

The strike and edge runs take ngspice's default options with a largest step of 5 ps, and the hold runs a step of 1 us over the 1 ms. We chose them by running each bench once more with a finer step.

| bench | figure | this step | finer step |
|---|---|---|---|
| pair_dice, 150 ps step | upsets_q0q2 at tt and ss | 0 and 0 | 2 and 2 at 1 ps |
| pair_dice, 5 ps step | upsets_q0q2 at tt and ss | 2 and 2 | 2 and 2 at 1 ps |
| seu_dice, 5 ps step | every qcrit of q0 to q3 at tt and ss | as in the table | the same at 1 ps |
| seu_dice, 5 ps step | ip and in at tt | 127.81 and 32.81 fC | 127.66 and 32.81 fC at 1 ps |
| edge_dice, 5 ps step | q_disturb_v at tt and ss | 3.8 and 3.6 mV | 3.8 and 3.7 mV at 1 ps |
| hold_dice, 1 us step | Q's extremes over the 1 ms at ss | the same to 6 digits | at 10 ns |

A twentieth of the 3 ns strike window, 150 ps, misses the upsets of the pair bench, so the benches do not use it. The critical charges at 5 ps agree with 1 ps within the search's 0.25 fC, and so do the other figures within their printed digits. We did not run the hold bench at 1 ps, which would take 10^9 steps.

### Second simulation

`ectal bench second ectal_dice_1 q1 1` finds the critical charge of q1 with a stored 1 twice, once with ngspice's EXP source and once with our own piecewise-linear samples of the same pulse every 1 ps, scaled to the same charge. On the extracted netlist at ss, with signoff's header and netlist of the edge_dice run, both gave 33.44 fC. A unit test makes the same comparison on the schematic at ss and requires agreement within 10%.

## Timing and power

`make characterise` simulates the netlist that `signoff extract` writes from the layout, at tt and ss, and writes lib/tt/ectal_dice_1.lib, lib/ss/ectal_dice_1.lib and verilog/ectal_dice_1.v. Delay is taken at 50% and slew from 20% to 80% of a straight ramp. Setup is the least gap from D to the falling GATE at which Q still crosses half the swing within 110% of its delay with a wide gap and ends within 10% of the rail. Hold is the least gap after the falling GATE at which Q moves by less than 10% of the swing. The pulse width is the least high pulse of GATE that stores either value by the setup's rule. Each is bisected to 1 ps. Energy is that of the supply over each edge's window, less the leakage and the load's C V^2 where Q rises. In the sign-off run of the same commit, signoff's arcs check simulated each kind of table again at one point, and all of its items passed.

The table gives the entries at the smallest index, 20 ps of input slew and 1 fF on Q, from `make characterise` at commit d2bef9a. Beside them stand the kit's tt entries of sg13g2_dlhq_1 at its smallest index, 18.6 ps and 1 fF. Constraint entries are at 20 ps on both pins.

| figure | ectal_dice_1 tt | ectal_dice_1 ss | sg13g2_dlhq_1 tt |
|---|---|---|---|
| area (um2) | 45.96 | 45.96 | 30.84 |
| D to Q, rise and fall (ps) | 308, 523 | 402, 669 | 176, 156 |
| GATE to Q, rise and fall (ps) | 473, 559 | 618, 717 | 151, 161 |
| setup of D rising and falling (ps) | 33, 285 | 49, 366 | 103, 46 |
| hold of D rising and falling (ps) | -25, -263 | -38, -339 | -95, -37 |
| least GATE pulse (ps) | 310 | 399 | 80 |
| energy of Q from D, rise and fall (fJ) | 26.7, 28.1 | 26.7, 28.2 | 14.4, 15.2 |
| mean leakage (pW) | 211 | 1222 | 369 |

The DICE is two to three times slower than the kit's latch. Its writing path is two 0.30 um devices in series into q0 and q2, which then turn q1 and q3, and Q follows q1 through two inverters, so a falling D needs 285 ps of setup at tt. We chose the widths for critical charge and area (Widths), and the timing is what those widths give.

## Known weakness

The nearest pair stands at exactly sensitive_spacing, because the gate centres move as far left as the spacings allow. The specification's 2.0 um is met with no margin.

The cell routed on the first order. Where it does not, the generator forbids that order and asks again, at most two orders at 19 sites and two at 20. The retry is tested on a small fixture with a stand-in router, and no build of this cell has needed it.

Nine shared lines are the most at 19 sites. A scratch formulation over the two row circuits, with an order literal for every two fingers of a row, proved ten INFEASIBLE at 19 sites in 1.46 deterministic s, and positions shared by both rows only narrow that question further. A Python prototype of the order question, asked for ten lines, ended UNKNOWN at 60 deterministic s instead of INFEASIBLE.
