# Shuttle check

The shuttle check read build/block/6_final.gds (top cell ectal_demo), added the kit's Activ, GatPoly, metal and TopMetal fill with its filler.py, and ran the kit's run_drc.py on the filled layout on one thread, once with its main, density and maximal decks and once with its antenna deck alone. It passed.

| Rule | Violations |
| --- | ---: |
| AFil.g | 0 |
| AFil.g1 | 0 |
| AFil.g2 | 0 |
| AFil.g3 | 0 |
| GFil.g | 0 |
| M1.j | 0 |
| M1.k | 0 |
| M2.j | 0 |
| M2.k | 0 |
| M3.j | 0 |
| M3.k | 0 |
| M4.j | 0 |
| M4.k | 0 |
| M5.j | 0 |
| M5.k | 0 |
| M1Fil.h | 0 |
| M1Fil.k | 0 |
| M2Fil.h | 0 |
| M2Fil.k | 0 |
| M3Fil.h | 0 |
| M3Fil.k | 0 |
| M4Fil.h | 0 |
| M4Fil.k | 0 |
| M5Fil.h | 0 |
| M5Fil.k | 0 |
| TM1.c | 0 |
| TM1.d | 0 |
| TM2.c | 0 |
| TM2.d | 0 |
| LBE.i | 0 |
| Slt.i_M1 | 0 |
| Slt.i_M2 | 0 |
| Slt.i_M3 | 0 |
| Slt.i_M4 | 0 |
| Slt.i_M5 | 0 |
| Slt.i_TM1 | 0 |
| Slt.i_TM2 | 0 |
| LU.a | 0 |
| LU.b | 0 |

The table lists every density rule, the latch-up rules and every rule with a violation. The other 860 rules of the report have none.

## Antenna rules

The antenna deck's log has no completion line, so the check requires each of the 31 antenna rules by name in the deck's report. The report holds the 31 rules below.

| Rule | Violations |
| --- | ---: |
| Ant.a | 0 |
| Ant.c | 0 |
| Ant.b_Metal1 | 0 |
| Ant.e_Metal1 | 0 |
| Ant.b_Metal2 | 0 |
| Ant.e_Metal2 | 0 |
| Ant.b_Metal3 | 0 |
| Ant.e_Metal3 | 0 |
| Ant.b_Metal4 | 0 |
| Ant.e_Metal4 | 0 |
| Ant.b_Metal5 | 0 |
| Ant.e_Metal5 | 0 |
| Ant.b_TopMetal1 | 0 |
| Ant.e_TopMetal1 | 0 |
| Ant.b_TopMetal2 | 0 |
| Ant.e_TopMetal2 | 0 |
| Ant.d_Via1 | 0 |
| Ant.f_Via1 | 0 |
| Ant.d_Via2 | 0 |
| Ant.f_Via2 | 0 |
| Ant.d_Via3 | 0 |
| Ant.f_Via3 | 0 |
| Ant.d_Via4 | 0 |
| Ant.f_Via4 | 0 |
| Ant.d_TopVia1 | 0 |
| Ant.f_TopVia1 | 0 |
| Ant.d_TopVia2 | 0 |
| Ant.f_TopVia2 | 0 |
| Ant.g | 0 |
| Ant.h | 0 |
| Ant.i | 0 |

## Run

We ran `python3 scripts/shuttle.py build/block/6_final.gds --report doc/shuttle.md` on 2026-12-21 at 02:12 UTC, in build/shuttle/ectal_demo_20261221_021232. The fill took 7 s. The run of the main, density and maximal decks took 79 s and exited 0, and the antenna run took 7 s and exited 0.
