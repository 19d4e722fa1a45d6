# Shuttle check

The shuttle check read build/block/6_final.gds (top cell ectal_demo), added the kit's Activ, GatPoly, metal and TopMetal fill with its filler.py, and ran the kit's run_drc.py on the filled layout with its main, density and maximal decks on one thread. It passed.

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

## Run

We ran `python3 scripts/shuttle.py build/block/6_final.gds --report doc/shuttle.md` on 2026-12-20 at 22:10 UTC, in build/shuttle/ectal_demo_20261220_221013. The fill took 3 s and the DRC 40 s.
