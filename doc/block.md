# Demonstration block

## Design

ectal_demo (block/ectal_demo.v) chains four ectal_dice_1 latches between its ports D and Q. The first and third are open while GATE is low, through ectal_inv_1 on the clock, and the second and fourth while GATE is high, so the chain makes two flip-flop stages. ectal_inv_1 and ectal_buf_2 sit in the data path between the latches. block/constraint.sdc clocks GATE at 10 ns with 2 ns of delay at each data port.

`make block` writes our OpenROAD-flow-scripts platform to build/platform/ectal with scripts/make_platform.py and runs the flow from the netlist to build/block/6_final.gds and 6_final.odb. The platform takes the kit's technology LEF, RC settings, routing script and KLayout technology from its ihp-sg13g2 platform, and adds our site, cell LEF, Liberty at tt and ss, tracks on our template's grid, rails on every row and ectal_tap at most 20 um apart along each row. The flow fills empty sites with ectal_fill_1, and its clock tree and port buffers use ectal_buf_2. The flow's own LVS is not used, since it fails as installed.

## Results

The figures come from `make block` and `make block-timing` at the commit that added this page.

| figure | value |
|---|---|
| die | 120.48 x 120.96 um |
| core | 39.84 x 40.32 um, 8 rows of 83 sites |
| cells before fill | 4 ectal_dice_1, 5 ectal_buf_2, 4 ectal_inv_1, 20 ectal_tap |
| fill | 511 ectal_fill_1 |
| utilisation before fill | 23% (370 um2) |
| signal routing | Metal1 to Metal4, mostly Metal2 and Metal3 |
| worst setup slack, tt and ss | 3.10 ns and 3.13 ns |
| worst hold slack, tt and ss | 0.49 ns and 0.65 ns |
| DRC and LVS in signoff's routed check | no violation, 132 devices match |

The flow added two port buffers and one clock buffer, and cloned the clock inverter. OpenSTA times the latches' D pins with time borrowing, so the setup slack is measured at the first master latch.

The die leaves 40 um of margin around the core for the fill of the shuttle check (doc/shuttle.md). Our rows leave no room for the kit's Activ and Metal1 fill and hold less of either than the kit's global density rules ask for. With the same core in an 80 um die, the shuttle check failed with Activ at 31.25% and Metal1 at 34.39% against a least 35%, and with the kit's power ring as well, whose via stacks kept fill out of the margin, Metal2 to Metal5 failed too. A block dense with our cells needs such open area for fill, or filler cells that carry diffusion and metal.
