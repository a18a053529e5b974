# ---------------------------------------------------------------------------
# Makefile   builds, tests and sign-off of huiretain
# ---------------------------------------------------------------------------
PYTHON   ?= python3
CONFIG   := signoff/huiretain.toml
BENCH    ?= rw
CORNER   ?= tt

.PHONY: all rtl netlists decks test sim signoff char blocks clean

all: rtl

# ---------------------------------------------------------------------------
# Built from source
# ---------------------------------------------------------------------------
rtl: build/hr_ctrl.vvp

build/hr_ctrl.vvp: rtl/hr_ctrl.sv rtl/hr_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s hr_ctrl_cosim -o $@ $^

# generated netlists and decks, committed beside their scripts
netlists:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) spice/gen_core.py

decks:
	$(PYTHON) benches/gen_decks.py

char:
	$(PYTHON) char/char.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
