# Ectal build: layouts, views, our own checks and sign-off
VENV := .venv/requirements.installed
ECTAL := target/release/ectal
# Cells in the sign-off configuration
CELLS := ectal_buf_2 ectal_dice_1 ectal_fill_1 ectal_inv_1 ectal_tap
GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
VIEWS := $(CELLS:%=build/lib/tt/%.lib) $(CELLS:%=build/lib/ss/%.lib) $(CELLS:%=build/verilog/%.v)
PLATFORM := build/platform/ectal
BLOCK_RESULTS := build/block/work/results/ectal/ectal_demo/base

.PHONY: all layouts place extracted characterise block block-check block-timing shuttle layout-check report-check lef-check verilog-check checks signoff test views bench-generator clean

# The shuttle check reads only the final GDS, so make -j runs it beside signoff
all: signoff shuttle

# Stamped beside the environment, because .venv/bin/python links to the system's interpreter and touching it would date that
$(VENV): solver/requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --require-virtualenv -r solver/requirements.txt
	touch $(VENV)

$(ECTAL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

build/lef/ectal_site.lef: $(ECTAL) template/ectal12t.toml
	$(ECTAL) template

# One job a cell, so that make -j builds the cells side by side with one solver worker each
build/gds/%.gds: cells/%.cdl cells/%.toml template/ectal12t.toml $(ECTAL) $(VENV)
	$(ECTAL) build $*

layouts: $(GDS) build/lef/ectal_site.lef

# Placement alone, whose report the drawn-spacing check of the placer faults reads
place: $(ECTAL) $(VENV)
	$(ECTAL) place $(CELLS)

# The netlists that every characterisation run and signoff's own re-simulation read.
# One call extracts every cell, because signoff's calls share a work folder.
$(EXTRACTED) &: $(GDS)
	signoff extract signoff/ectal.toml $(CELLS)

# Liberty of every corner and Verilog, in build/lib and build/verilog, on one pool of ngspice workers
$(VIEWS) &: $(EXTRACTED) $(ECTAL) benches/views.toml benches/views/session.sp signoff/ectal.limits.toml $(CELLS:%=cells/%.toml)
	$(ECTAL) views $(CELLS)

extracted: $(EXTRACTED)

characterise: $(VIEWS)

# Our OpenROAD-flow-scripts platform, from the committed views and the built GDS
$(PLATFORM)/config.mk: scripts/make_platform.py template/ectal12t.toml lef/ectal_site.lef $(GDS) $(CELLS:%=lef/%.lef) $(CELLS:%=lib/tt/%.lib) $(CELLS:%=lib/ss/%.lib)
	python3 scripts/make_platform.py --out $(PLATFORM) $(CELLS)

# The demonstration block, placed and routed from scratch to its final GDS and database.
# Run the flow's Makefile one job at a time, because under make -j it finds no rule for 2_1_floorplan.sdc.
build/block/6_final.gds build/block/6_final.odb &: $(PLATFORM)/config.mk block/ectal_demo.v block/constraint.sdc block/config.mk
	rm -rf build/block/work
	mkdir -p build/block
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/work ECTAL_ROOT=$(CURDIR) > build/block/flow.log 2>&1 || (tail -40 build/block/flow.log; exit 1)
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.odb build/block/

block: build/block/6_final.gds

# Every instance of the block's netlist in the final database, room for the widest cell between taps, and doc/block.md's counts
block-check: build/block/6_final.gds
	python3 scripts/block_check.py block/ectal_demo.v build/block/6_final.odb --page doc/block.md

# OpenSTA's setup and hold at every endpoint of the routed block, at tt and ss
block-timing: build/block/6_final.gds
	BLOCK_RESULTS=$(BLOCK_RESULTS) PLATFORM_DIR=$(PLATFORM) openroad -no_init -exit block/timing.tcl

# The kit's fill and its DRC with density and antenna rules on the routed block, in a new folder under build/shuttle.
# Its output goes to build/shuttle/shuttle.log and is printed whole when it ends, so that make -j does not
# interleave it with signoff's.
shuttle: build/block/6_final.gds
	mkdir -p build/shuttle
	python3 scripts/shuttle.py build/block/6_final.gds $(SHUTTLE_FLAGS) > build/shuttle/shuttle.log 2>&1; \
	status=$$?; cat build/shuttle/shuttle.log; exit $$status

# Stands in for signoff's spec items of the layout bench, which it cannot run yet (signoff/pending)
layout-check: layouts
	python3 scripts/layout_checks.py --limits signoff/ectal.limits.toml

report-check: layouts
	python3 scripts/report_check.py --expect tests/cases/reports.toml $(CELLS)

lef-check: layouts
	python3 scripts/lef_check.py build/lef/ectal_site.lef $(CELLS:%=build/lef/%.lef)

# Every built Verilog model read clean by Yosys and Icarus
verilog-check: characterise
	python3 scripts/verilog_check.py $(CELLS:%=build/verilog/%.v)

checks: layout-check report-check lef-check verilog-check block-check

signoff: checks characterise block
	signoff run signoff/ectal.toml

test: $(VENV)
	cargo test --release --locked
	python3 -m unittest discover --start-directory tests --pattern 'test_*.py'

# The generator's 42-device benchmark, which is no library cell and does not gate CI
bench-generator: $(ECTAL) $(VENV)
	$(ECTAL) build --from tests/cases isodice_uniform

# Renew the committed views from the last build
views: layouts characterise
	cp build/lef/ectal_site.lef $(CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib/tt lib/ss verilog
	cp $(CELLS:%=build/lib/tt/%.lib) lib/tt/
	cp $(CELLS:%=build/lib/ss/%.lib) lib/ss/
	cp $(CELLS:%=build/verilog/%.v) verilog/

clean:
	rm -rf build target .venv
