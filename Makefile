# Ectal build: layouts, views and sign-off
PYTHON := .venv/bin/python
ECTAL := target/release/ectal
# Cells in the sign-off configuration
CELLS := ectal_dice_1 ectal_fill_1 ectal_inv_1 ectal_tap

.PHONY: all layouts signoff test views clean

all: layouts signoff

$(PYTHON): solver/requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --require-virtualenv -r solver/requirements.txt
	touch $(PYTHON)

$(ECTAL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

layouts: $(ECTAL) $(PYTHON)
	$(ECTAL) template
	$(ECTAL) build $(CELLS)

signoff: layouts
	signoff run signoff/ectal.toml

test: $(PYTHON)
	cargo test --release --locked

# Renew the committed LEF views from the last build
views: layouts
	cp build/lef/*.lef lef/

clean:
	rm -rf build target .venv
