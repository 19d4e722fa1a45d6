# Demonstration block

## Design

ectal_demo (block/ectal_demo.v) chains four ectal_dice_1 latches between its ports D and Q. The first and third are open while GATE is low, through the clock inverter ectal_inv_1, and the second and fourth while GATE is high, so the chain makes two flip-flop stages. Two ectal_inv_1 and two ectal_buf_2 sit in the data path, the last buffer driving Q. block/constraint.sdc clocks GATE at 10 ns with 2 ns of delay at each data port.

## Flow

`make block` writes our OpenROAD-flow-scripts platform to build/platform/ectal with scripts/make_platform.py and runs the flow from the netlist to build/block/6_final.gds and 6_final.odb. The platform takes the kit's technology LEF, RC settings, routing script and KLayout technology from its ihp-sg13g2 platform, and adds our site, cell LEF, Liberty at tt and ss, tracks on our template's grid and rails on every row. The flow fills empty sites with ectal_fill_1 and builds its clock tree from ectal_buf_2. The flow's own LVS is not used, since it fails as installed.

The tap step places ectal_tap every 22 sites in the first and last rows and every 44 sites in the others. That leaves 20 free sites between neighbouring taps, one more than ectal_dice_1 needs. At c2865a4 the distance was 10 um, which tapcell rounds down to whole taps, so the boundary rows had a tap every 20 sites and gaps of 18, where no DICE fits. Every row cell carries both supply rings. In template/ectal12t.toml the device regions end 2.06 um from the Activ of the nearer ring, well inside the 20 um of the kit's latch-up rules, so the taps are not needed for latch-up. signoff's routed check and the shuttle check (doc/shuttle.md) both run LU.a and LU.b on the block.

The flow keeps every instance of the netlist. ORFS removes all buffers before global placement, so the platform marks the netlist's instances dont_touch for that stage and releases them after it. It also turns off the buffer removal of the timing repairs and leaves out the step that clones each clock inverter next to its loads and deletes the designed one. The flow still adds its own buffers, and `make block-check` fails when an instance of the netlist is missing from the final database.

Our LEF states the gate area of every input pin and the drain area of every output pin, so OpenROAD's check_antennas judges the block's wires against our gates. The flow's antenna repair inserts a CLASS CORE ANTENNACELL, and our library has none, so the platform turns that repair off (SKIP_ANTENNA_REPAIR and SKIP_ANTENNA_REPAIR_POST_DRT). check_antennas still runs after detailed routing, and the kit's antenna deck runs in the shuttle check.

Keeping the designed parts has two visible costs in this block. The clock tree now grows on both sides of the kept clock inverter, and the flow balances the two sides with six delay buffers and one dummy load. Both ports meet a designed instance that is held through global placement, so the flow buffers neither port.

## Results

The figures come from `make block`, `make block-check`, `make block-timing` and `signoff run signoff/ectal.toml` at the commit that last changed this page. check_antennas' count is the one that the flow prints in build/block/work/logs/ectal/ectal_demo/base/5_2_route.log.

| figure | value |
|---|---|
| die | 120.48 x 120.96 um |
| core | 39.84 x 40.32 um, 8 rows of 83 sites |
| utilisation before fill | 28% (455 um2) |
| least room between taps | 9.6 um (20 sites), for the 9.12 um ectal_dice_1 |
| signal wire | 116 um on Metal2, 252 um on Metal3, 13 um on Metal4 |
| worst setup slack, tt and ss | 3.34 ns and 3.42 ns |
| worst hold slack, tt and ss | 0.57 ns and 0.75 ns |
| DRC and LVS in signoff's routed check | no violation, LU.a and LU.b among the rules, and 168 devices match |
| check_antennas after detailed routing | no net and no pin violation |

The cells by type, as `make block-check` counts them in build/block/6_final.odb:

| cell | in the netlist | in the final database | added by the flow |
| --- | ---: | ---: | ---: |
| ectal_buf_2 | 2 | 14 | 12 |
| ectal_dice_1 | 4 | 4 | 0 |
| ectal_fill_1 | 0 | 476 | 476 |
| ectal_inv_1 | 3 | 4 | 1 |
| ectal_tap | 0 | 15 | 15 |

The flow kept all nine designed instances, among them the buffers data_buffer and output_buffer and the inverter clock_inverter. It added six clock buffers (clkbuf_0_GATE, clkbuf_1_0__f_GATE, clkbuf_1_1__f_GATE and the same three on gate_low), six delay buffers (delaybuf_0_GATE to delaybuf_5_GATE) and the dummy load clkload0, an ectal_inv_1. At c2865a4, before the platform kept them, the same flow removed data_buffer and output_buffer, replaced clock_inverter by two clones, added two port buffers and three clock buffers, and placed 20 taps.

OpenSTA times the latches' D pins with time borrowing, so the setup slack is measured at the first master latch.

The die leaves 40 um of margin around the core for the fill of the shuttle check (doc/shuttle.md). Our rows leave no room for the kit's Activ and Metal1 fill and hold less of either than the kit's global density rules ask for. With the same core in an 80 um die, the shuttle check failed with Activ at 31.25% and Metal1 at 34.39% against a least 35%, and with the kit's power ring as well, whose via stacks kept fill out of the margin, Metal2 to Metal5 failed too. A block dense with our cells needs such open area for fill, or filler cells that carry diffusion and metal.
