# Ectal build: layouts, views and sign-off
PYTHON := .venv/bin/python
ECTAL := target/release/ectal
# Cells in the sign-off configuration
CELLS := ectal_dice_1 ectal_fill_1 ectal_inv_1 ectal_tap

.PHONY: all layouts layout-check signoff test views clean

all: layouts layout-check signoff

$(PYTHON): solver/requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --require-virtualenv -r solver/requirements.txt
	touch $(PYTHON)

$(ECTAL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

layouts: $(ECTAL) $(PYTHON)
	$(ECTAL) template
	$(ECTAL) build $(CELLS)

# Stands in for signoff's spec items of the layout bench, which it cannot run yet (signoff/pending)
layout-check: layouts
	python3 scripts/layout_checks.py --limits signoff/ectal.limits.toml

signoff: layouts
	signoff run signoff/ectal.toml

test: $(PYTHON)
	cargo test --release --locked
	python3 -m unittest discover --start-directory tests --pattern 'test_*.py'

# Renew the committed LEF views from the last build
views: layouts
	cp build/lef/*.lef lef/

clean:
	rm -rf build target .venv
