# Ectal

Ectal is a small library of upset-hardened latches for IHP SG13G2, drawn on our own 12-track template. Each layout is generated from its hand-written CDL netlist. A Rust core reads the kit's rule values and the template, places and routes the cell through CP-SAT models, and writes GDS and LEF.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view of the cells in the Makefile's CELLS, which are those of signoff/ectal.toml, one make job a cell (`make -j` builds them side by side), runs our own checks of the built cells (`make checks`), builds the block, and then runs `signoff run signoff/ectal.toml` and, beside it, `make shuttle` |
| `make characterise` | has signoff extract every built cell (build/extracted), then characterises them at the corners of the specification into build/lib/CORNER/CELL.lib and build/verilog/CELL.v, on a pool of ngspice workers. The pool's size comes from `--jobs N`, else ECTAL_JOBS, else the cores. make passes no `--jobs`, so ECTAL_JOBS sets it here and for the hardening benches that signoff starts, which inherit it |
| `make block` | writes our OpenROAD-flow-scripts platform to build/platform/ectal and places and routes the demonstration block (doc/block.md) into build/block |
| `make block-timing` | prints OpenSTA's setup and hold at every endpoint of the routed block, at tt and ss |
| `make shuttle` | adds the kit's fill to the routed block and runs the kit's DRC with its density and antenna rules, in a new folder under build/shuttle, and prints its output when it ends (kept in build/shuttle/shuttle.log); `SHUTTLE_FLAGS="--report doc/shuttle.md"` writes the report |
| `make checks` | `make layout-check`, `make report-check`, `make lef-check`, `make verilog-check` and `make block-check`, which judge the built cells and the block before sign-off and fail on their own |
| `make layout-check` | judges the layout figures against the layout rows of the specification, in place of signoff's spec items that it cannot run yet (signoff/pending) |
| `make report-check` | judges each cell's build report (build/report/CELL.json) against its GDS, the layout bench and the figures of tests/cases/reports.toml |
| `make lef-check` | reads the kit's tech LEF, our site and every built cell LEF with OpenROAD and fails on any warning or error |
| `make verilog-check` | reads every built Verilog model with Yosys (`read_verilog -specify`) and Icarus (`iverilog -gspecify`) and fails on any warning or error, except Icarus's note that it does not support timing checks, which it prints for every `$setuphold` and `$hold` |
| `make block-check` | fails when an instance of block/ectal_demo.v is missing from the final database or holds another cell, or when two neighbouring taps of a row leave less room than the widest cell, and compares the counts by cell type with doc/block.md |
| `make test` | runs the unit tests of the Rust core, the layout bench and our checks |
| `make bench-generator` | places and routes the generator's 42-device benchmark, tests/cases/isodice_uniform, and prints its build line; it is no library cell and does not gate CI |
| `python3 scripts/layout_checks.py` | prints the layout figures of the built cells (node spacing, bent gates, supply links off the rails), the bench `layout` of signoff/ectal.toml |
| `tests/cases/dice_sizing/run.sh` | the schematic runs that chose the widths of ectal_dice_1 (doc/ectal_dice_1.md) |
| `tests/cases/isodice_sizing/run.sh` | the schematic runs that chose the widths of ectal_isodice_1 and compare it with the floating circuit of benches/study (doc/ectal_isodice_1.md) |

`make views` copies the LEF, Liberty and Verilog files of the last build into lef/, lib/ and verilog/, where they are committed. signoff compares the committed views with the rebuilt ones.

## Using the views

The committed views are ready for a digital flow: LEF in lef/, with the site in lef/ectal_site.lef, Liberty in lib/tt and lib/ss, and Verilog models in verilog/.

| tool | how it reads our views |
|---|---|
| OpenROAD | reads the kit's technology LEF, then lef/ectal_site.lef and the cell LEF files as they stand. Input pins state ANTENNAGATEAREA and output pins ANTENNADIFFAREA, so check_antennas counts our gates and drains. The library has no antenna diode cell, so repair_antennas has nothing to insert, and our flow platform turns it off |
| OpenSTA | reads the Liberty files of a corner as they stand |
| Yosys | reads the models with `read_verilog -specify`, and `dfflibmap -liberty lib/tt/ectal_dice_1.lib` maps RTL latches onto ectal_dice_1 |
| Icarus Verilog | simulates the models with `iverilog -gspecify` |

Icarus needs care with timing. The models' delays apply at 1 ps whatever the testbench's unit, but `$time` and `#` delays in a testbench follow its own unit, so in a testbench in nanoseconds `$time` shows a cell's output edge at the nanosecond of the input edge that caused it. Icarus parses `$setuphold` and `$hold` but checks neither, so no setup, hold or pulse-width violation is reported. Measure with `$realtime`, or give the testbench `timescale 1ps/1ps`. In a routed block the clock tree and the latch together can bring new data more than a nanosecond after the clock edge, so sample well after the edge, not 1 ns after it.

## Tools

The build needs Rust (cargo), Python 3 with venv and the klayout module, OpenROAD, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, with the KLayout, Magic, Netgen and ngspice that it calls. The Makefile makes the virtual environment `.venv` with the pinned ortools of `solver/requirements.txt`.

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending, which lists what is not met or not built yet.

## Layout

| path | contents |
|---|---|
| src/ | the Rust core and its `ectal` command (`ectal build [--from DIR] [CELL ...]`, `ectal place [--from DIR] CELL ...` for a placement alone, `ectal views [--jobs N] CELL ...` for the Liberty and Verilog views, `ectal bench [--jobs N] seu|pair|hold|edge|second CELL ...` for the hardening benches that signoff runs, `ectal template`) |
| solver/cpsat.py | the shim that solves one CP-SAT model with ortools |
| template/ectal12t.toml | the template, checked against the kit's rule values at every build |
| cells/ | CELL.cdl and CELL.toml for every cell |
| benches/views.toml | the index values of every Liberty table, the stated index of the Verilog delays, and the settings of the characterisation runs |
| benches/views/ | the deck of a characterisation session |
| benches/harden.toml, benches/harden/ | the strike's shape, the benches' timing and search, and the deck of a strike session |
| benches/study/ | netlists of the hardening study that are no library cell |
| scripts/ | the layout bench (KLayout Python), the report check, the LEF check, the platform generator and the shuttle check |
| block/ | the demonstration block's netlist, constraints, flow configuration and timing script |
| lef/ | committed LEF views and the site |
| lib/tt/, lib/ss/ | committed Liberty views, one library a cell and corner |
| verilog/ | committed Verilog models |
| signoff/ | our sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the layout bench and of our checks |
| tests/cases/ | our own test inputs, with the layout fixtures in tests/cases/layout and the expected report figures in reports.toml |
| tests/faults/ | the patches that signoff plants as faults |
| doc/ | the design-review record and the cell pages |

Built files go to build/ (GDS in build/gds, LEF in build/lef, build reports in build/report, extracted netlists in build/extracted, Liberty and Verilog in build/lib and build/verilog, characterisation sessions in build/views/runs, the platform and the block in build/platform and build/block, shuttle runs in build/shuttle) and are never committed.
