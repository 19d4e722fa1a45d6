# ectal_isodice_1

## Design

ectal_isodice_1 is a positive-level latch whose state sits in the Iso-DICE storage of "Ectal architecture", The Iso-DICE latch. GATE drives a four-inverter chain to CLKB, CLK, CLKBd and CLKd. While GATE is high a clocked inverter writes D into q0 and q2, and mpck and mnck pass the first DICE part's output, w3 and w4, onto q1. While GATE is low the isolation devices are off, a clocked inverter holds w3 and w4 at the inverse of q1, and a C-element keeper from q0 and q2 holds q1 statically. q1 drives Q through two inverters. All 42 devices have l = 0.13 um, and this page records how we chose their widths from schematic runs at tt and ss.

benches/study/isodice_floating.cdl is the paper's circuit as we read it, which is the same netlist without the keeper (38 devices). It carries the same widths, so the hardening study compares the two schematics device for device. It is no library cell and has no layout.

## Widths

| group | devices | width (um) |
|---|---|---|
| clock chain | mp_clkb, mn_clkb, mp_clk, mn_clk, mp_clkbd, mn_clkbd, mp_clkd, mn_clkd | 0.30 |
| input clocked inverter | mp0, mp1, mp2, mn1, mn0, mn2 | 0.30 |
| q0 and q2 feedback | mp4, mp5, mn4, mn5, mp7, mp6, mn7, mn6 | 0.30 |
| q3 | mp8, mn8 | 0.30 |
| first DICE part on the late rails | mp3, mn3 | 0.30 |
| isolation of q1 | mpck, mnck | 0.30 |
| w3 and w4 feedback | mpc1, mpc2, mpc3, mnc1, mnc2, mnc3 | 0.30 |
| keeper pull-up | mpk1, mpk2 | 1.70 |
| keeper pull-down, q0 side | mnk1 | 0.93 |
| keeper pull-down, q1 side | mnk2 | 0.94 |
| first output inverter, pull-up | mp_qb | 0.30 |
| first output inverter, pull-down | mn_qb | 0.78 |
| second output inverter | mp_q, mn_q | 0.30 |

Every width lies between the layout generator's limits of 0.30 um (a contact in every finger) and 1.73 um (one finger filling the device row), on the 5 nm grid. The total is 17.15 um, against 28.52 um for the uniform widths of tests/cases/isodice_uniform.cdl.

Only the keeper and mn_qb are above the minimum, because q1 is the only storage node that limits. Every other node needs more than 50 fC even with all devices at 0.30 um (see Other widths tried). While the latch is closed q1 is joined to the rest of the cell only through the keeper, so a strike on q1 is opposed by the keeper's stack alone, and Q follows q1 through the output buffer. Both halves of the keeper are stacks of two, and the pull-up is almost twice as wide as the pull-down because a pmos drives about half the current of an nmos of the same width. A wide mn_qb lowers the threshold of the first output inverter, so a stored 1 on q1 has to fall further before QB and Q move. The keeper pull-up is 0.03 um short of one full finger, so it has almost no room left to grow.

## Running

`tests/cases/isodice_sizing/run.sh` converts each netlist into a flat ngspice netlist, so every width lives in the CDL alone. With no argument it runs cells/ectal_isodice_1.cdl and benches/study/isodice_floating.cdl. The argument `isodice_mpck_cut` adds a copy of the cell with mpck's drain on a net of its own (see The mpck cut). Each deck runs at both corners in its own folder, build/isodice_sizing/NETLIST/DECK_CORNER, with the kit's .spiceinit and `set num_threads=1`. The runs go in parallel up to one a core, or JOBS at once where JOBS is set. Every figure is printed as "NETLIST.DECK_CORNER.name = value". A failed ngspice run, a missing results file or a line that does not parse fails the script and names the folder.

| corner | models | supply | temperature |
|---|---|---|---|
| tt | cornerMOSlv mos_tt | 1.2 V | 25 C |
| ss | cornerMOSlv mos_ss | 1.2 V | 125 C |

| deck | what it runs |
|---|---|
| seu | critical charge of q0, q1, q2, q3, w3 and w4 |
| junction | critical charge of the input junctions ip and in, struck with both signs |
| pair | w3 and w4 struck together at 20 and 100 fC, q0 and q2 struck together at 20 fC |
| hold | 1 ms with GATE low after writing each value |
| edge | GATE closes, opens and closes again with D unchanged |

Strikes follow "Ectal architecture", Hardening study. A strike is a double-exponential current of 50 ps and 15 ps between the node and VSS, whose integral is the charge, with the sign that drives the node away from its stored value. w3 and w4 hold the inverse of q1 while the latch is closed, as q0 and q2 do. Each strike run writes the opposite value, writes the value under test and closes the latch, and the strike starts 1 ns later. An upset is Q on the wrong side of VDD/2 at any time in the 3 ns from the strike start, or Q not holding the value just before GATE falls. The critical charge search runs 200 fC, then 40 fC, then bisects to 0.25 fC on 0 to 40 fC, or on 40 to 200 fC where 40 fC does not upset. One more run at twice the result, or at 200 fC where twice is more, must upset too, or the deck writes a line that fails the script. The strike runs use a maximum step of 5 ps, the step that the DICE runs needed (doc/ectal_dice_1.md, Other widths tried). The edge runs use 1 ps, because the pull on q1 at the opening edge lasts only the two inverter delays from CLK to CLKd. The hold runs use gear with a 1 us maximum step, and the write edges of the sources are breakpoints.

A whole run of both netlists took 66 s with `JOBS=4` on our eight-core machine while other builds ran, and 109 s with the mpck cut added. Almost all of it is the seu deck.

## Results

We hold ectal_isodice_1 to these requirements at both corners and both stored values. Every storage node needs 24 fC or more, which is the specification's 20 fC with the margin for extraction that the DICE latch kept. w3 and w4 struck together at 20 or 100 fC must not upset the latch. After 1 ms with GATE low, Q must still be right. After either GATE edge with D unchanged, Q must stay within 0.12 V of its rail, and at the closing edge q1 must stay within 0.12 V of its rail too. q0 and q2 struck together are recorded only, because the keeper makes that pair reach q1 as it does in the DICE latch. The floating circuit is expected to miss the hold and the critical charge of q1. Those are study results, not misses.

Charges are in fC, "above 200" means that 200 fC did not upset, and voltages are distances from the rail. Each table names its run folders under build/isodice_sizing.

### ectal_isodice_1 at tt

| figure | run | stored 1 | stored 0 | both values |
|---|---|---|---|---|
| critical charge of q0 | seu_tt | above 200 | above 200 | above 200 |
| critical charge of q1 | seu_tt | 27.3 | 29.5 | 27.3 |
| critical charge of q2 | seu_tt | above 200 | 68.3 | 68.3 |
| critical charge of q3 | seu_tt | above 200 | above 200 | above 200 |
| critical charge of w3 | seu_tt | above 200 | above 200 | above 200 |
| critical charge of w4 | seu_tt | above 200 | above 200 | above 200 |
| qcrit_min_fC | seu_tt | | | 27.3 |
| w3 and w4 together at 20 fC | pair_tt | no upset | no upset | |
| w3 and w4 together at 100 fC | pair_tt | no upset | no upset | |
| upsets_w3w4 | pair_tt | | | 0 |
| q0 and q2 together at 20 fC | pair_tt | upset | upset | 2 upsets |
| values lost in the 1 ms hold | hold_tt | 0 | 0 | 0 |
| largest distance of q0 to q3, w3, w4 and Q from their rails after 1 ms | hold_tt | 0.2 uV | 0.5 uV | 0.5 uV |
| largest move of q1 after the closing edges | edge_tt | 16 mV | 18 mV | 18 mV |
| largest move of q1 after the opening edge | edge_tt | 125 mV | 76 mV | |
| largest move of Q after the closing edges | edge_tt | 0.14 mV | 0.21 mV | |
| largest move of Q after the opening edge | edge_tt | 0.21 mV | 0.38 mV | |
| q_disturb_v | edge_tt | | | 0.38 mV |

### ectal_isodice_1 at ss

| figure | run | stored 1 | stored 0 | both values |
|---|---|---|---|---|
| critical charge of q0 | seu_ss | above 200 | above 200 | above 200 |
| critical charge of q1 | seu_ss | 24.4 | 24.4 | 24.4 |
| critical charge of q2 | seu_ss | above 200 | above 200 | above 200 |
| critical charge of q3 | seu_ss | above 200 | above 200 | above 200 |
| critical charge of w3 | seu_ss | above 200 | above 200 | above 200 |
| critical charge of w4 | seu_ss | above 200 | above 200 | above 200 |
| qcrit_min_fC | seu_ss | | | 24.4 |
| w3 and w4 together at 20 fC | pair_ss | no upset | no upset | |
| w3 and w4 together at 100 fC | pair_ss | no upset | no upset | |
| upsets_w3w4 | pair_ss | | | 0 |
| q0 and q2 together at 20 fC | pair_ss | upset | upset | 2 upsets |
| values lost in the 1 ms hold | hold_ss | 0 | 0 | 0 |
| largest distance of q0 to q3, w3, w4 and Q from their rails after 1 ms | hold_ss | 2.1 uV | 3.0 uV | 3.0 uV |
| largest move of q1 after the closing edges | edge_ss | 15 mV | 17 mV | 17 mV |
| largest move of q1 after the opening edge | edge_ss | 123 mV | 76 mV | |
| largest move of Q after the closing edges | edge_ss | 0.14 mV | 0.21 mV | |
| largest move of Q after the opening edge | edge_ss | 0.18 mV | 0.33 mV | |
| q_disturb_v | edge_ss | | | 0.33 mV |

Every requirement is met at both corners. The limit is q1 at ss, 0.4 fC above 24 fC at both stored values, so these widths leave almost no margin beyond the 24 fC that extraction is to take. q1 moves by up to 125 mV at the opening edge, while the w3 and w4 feedback still fights the isolation devices, but Q stays within 0.4 mV, and no requirement is set on q1 at that edge.

CLKB is the same single-node path in this schematic, and a strike that lowers it while D differs from the stored value fails the 20 fC target at tt and ss.

### isodice_floating at tt

| figure | run | stored 1 | stored 0 | both values |
|---|---|---|---|---|
| critical charge of q0, q2, q3, w3 and w4 | seu_tt | above 200 | above 200 | above 200 |
| critical charge of q1 | seu_tt | 3.3 | 2.5 | 2.5 |
| qcrit_min_fC | seu_tt | | | 2.5 |
| upsets_w3w4 | pair_tt | 0 | 0 | 0 |
| q0 and q2 together at 20 fC | pair_tt | no upset | no upset | 0 upsets |
| values lost in the 1 ms hold | hold_tt | 0 | 1, Q wrong from 285 us | 1 |
| q1 after 1 ms | hold_tt | 0.61 V | 0.59 V | |
| largest move of q1 after the closing edges | edge_tt | 48 mV | 71 mV | 71 mV |
| largest move of q1 after the opening edge | edge_tt | 603 mV | 512 mV | |
| q_disturb_v | edge_tt | 2.2 mV | 2.7 mV | 2.7 mV |

### isodice_floating at ss

| figure | run | stored 1 | stored 0 | both values |
|---|---|---|---|---|
| critical charge of q0, q2, q3, w3 and w4 | seu_ss | above 200 | above 200 | above 200 |
| critical charge of q1 | seu_ss | 3.1 | 2.5 | 2.5 |
| qcrit_min_fC | seu_ss | | | 2.5 |
| upsets_w3w4 | pair_ss | 0 | 0 | 0 |
| q0 and q2 together at 20 fC | pair_ss | no upset | no upset | 0 upsets |
| values lost in the 1 ms hold | hold_ss | 0 | 1, Q wrong from 35 us | 1 |
| q1 after 1 ms | hold_ss | 0.67 V | 1.02 V | |
| largest move of q1 after the closing edges | edge_ss | 49 mV | 67 mV | 67 mV |
| largest move of q1 after the opening edge | edge_ss | 612 mV | 521 mV | |
| q_disturb_v | edge_ss | 2.2 mV | 3.7 mV | 3.7 mV |

Without the keeper, q1 is a dynamic node while the latch is closed. Its off isolation devices leak it towards w3 and w4, which hold its inverse. A stored 0 is lost after 285 us at tt and 35 us at ss. A stored 1 has sagged to 0.61 V at tt and 0.67 V at ss after 1 ms, though Q still holds it. At these widths q1 upsets at 2.5 fC, against 4.2 fC at the uniform widths, because every device on q1 is at the minimum. The paper's isolation holds in the floating circuit: q0 and q2 struck together at 20 fC do not reach q1 at either corner. The keeper gives that up, as the architecture expects, and buys the hold and a critical charge on q1 ten times as large.

## Input junctions

ip joins the drain of mp0 to the sources of mp1 and mp2, and in joins the drain of mn1 to the sources of mn0 and mn2, so each is one junction that reaches both q0 and q2. We strike each with both signs, because each floats on one stored value. These figures come from the junction deck and are recorded only.

| netlist | corner | run | ip raised | ip lowered | in raised | in lowered |
|---|---|---|---|---|---|---|
| ectal_isodice_1 | tt | junction_tt | above 200 | above 200 | above 200 | 29.4, stored 0 |
| ectal_isodice_1 | ss | junction_ss | above 200 | above 200 | above 200 | 170.3, stored 0 |
| isodice_floating | tt | junction_tt | above 200 | above 200 | above 200 | above 200 |
| isodice_floating | ss | junction_ss | above 200 | above 200 | above 200 | above 200 |

With D = 0, mn1 is off and in floats while q0 and q2 hold 1. A strike that lowers in below ground turns on mn0 and mn2, whose gates sit at CLK = 0, and they pull q0 and q2 down together. In ectal_isodice_1 the keeper then passes the two-node upset to q1, which gives 29.4 fC at tt. In the floating circuit the isolation devices keep it from q1, and 200 fC does not upset. The in junction is above 24 fC at both corners, so it is no weak point at these widths, but it is the lowest of the junction paths and the layout review should carry it.

## Layout

The cell has no layout yet. `ectal build ectal_isodice_1` proves a least width of 27 sites with and without the sensitive pairs, 12.96 um and 65.32 um2, and finds an order with the twelve shared gate lines of cells/ectal_isodice_1.toml at 27 sites. Routing settled on none of the four orders that the generator tries, two at 27 and two at 28 sites. After 400 rounds of negotiation 159 to 370 pieces stayed contested on each, across almost every net, and the placement took 56.0 deterministic s over 8 solves. The 42-device benchmark at uniform widths fails the same way (signoff/pending, row miss:isodice_uniform_routes), so the layout, the layout bench and the faults of this cell wait for a generator that routes it.

## The mpck cut

The fault "mpck drain cut from q1" of "Ectal architecture", Faults, is planted in the generator's copy of the netlist. We ran every deck once on a schematic copy with the same cut, `run.sh isodice_mpck_cut`, which puts mpck's drain on the net mpck_drain.

| figure | run | tt | ss |
|---|---|---|---|
| critical charge of q1, stored 1 | seu | 27.0 (27.3 intact) | 24.1 (24.4 intact) |
| critical charge of q1, stored 0 | seu | 29.4 (29.5 intact) | 24.2 (24.4 intact) |
| critical charge of q2, stored 0 | seu | 68.1 (68.3 intact) | above 200 |
| q0, q3, w3 and w4 | seu | above 200 | above 200 |
| upsets_w3w4 | pair | 0 | 0 |
| upsets_q0q2 | pair | 2 | 2 |
| in lowered | junction | 29.4 | 169.5 |
| losses in the 1 ms hold | hold | 0 | 0 |
| q_disturb_v | edge | 0.33 mV | 0.32 mV |

The cut shows in no strike run. Every strike run writes both values through the keeper, w3 and w4 struck together do not upset the cut copy, and the critical charge of q1 drops by 0.3 fC at most. The keeper writes q1 while GATE is high, because q0 and q2 both hold the inverse of D, and holds it while GATE is low, which is all that the strike runs look at. This is what the architecture expects, and we did not weaken the keeper to make the cut show. The cut copy's least critical charge, 24.1 fC at ss, is the figure for the pending row ectal:faults:mpck_cut_strike.

## Other widths tried

The uniform widths of tests/cases/isodice_uniform.cdl (nmos 0.50 um, pmos 0.74 um, keeper 1.00 um and 1.48 um) fail. q1 with a stored 1 upsets at 21.9 fC at ss (24.7 fC at tt), and the floating circuit at those widths loses a stored 0 after 461 us at tt and 36 us at ss, with 4.2 fC on q1. These come from a run of run.sh with the uniform widths in both netlists. Every other figure passed there, and the other storage nodes needed 140 fC or more.

With every device at 0.30 um, q1 upsets at 7.5 fC (stored 1) and 10.8 fC (stored 0) at tt, and 6.8 and 9.3 fC at ss. Every other storage node needed more than 64 fC, except q2 with a stored 0 at tt at 52.8 fC, and the pair, hold and edge figures passed.

We reached the chosen widths from there by growing, in steps of 0.1 um a device, whichever group gained the most critical charge on q1 per unit of width, summed over both corners and values and counted up to 24.5 fC each. Then we shrank each group, and each keeper device alone, in steps of 0.05 um and then 0.01 um while no strike of 24.25 fC on q1 upset at either corner or value. These search runs used the same strike, step and write sequence as the seu deck, bisected over 0 to 64 fC, and covered q1 alone. We checked the other nodes and the pair, hold and edge figures after the search, and the decks confirmed them. At the first step the keeper pull-down gained 22 fC per um and the keeper pull-up 12 fC per um. mn_qb gained 5, mp_qb 3 and every other group 2.5 or less. The keeper pull-down grew first, to 0.90 um, then the pull-up to 1.70 um, where one more step would pass the one-finger limit. mn_qb then grew to 0.80 um and the pull-down to 1.00 um, and the shrink brought them back to 0.78, 0.93 and 0.94 um.

mp_qb at 0.40 um lowered the stored-1 critical charge of q1 late in the search, because it raises the first output inverter's threshold. In a first sweep of 0.2 um a device from the minimum, the q0 pull-up, the q2 pull-down, the q3 inverter, the first DICE part and the input clocked inverter gained nothing on q1.

At the chosen widths a maximum step of 10 ps and of 2 ps gave the same critical charges of q1 as 5 ps at both corners and values.
