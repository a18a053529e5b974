# ---------------------------------------------------------------------------
# Makefile   builds, tests and sign-off of huiretain
# ---------------------------------------------------------------------------
PYTHON   ?= python3
PYTHON_EXE ?= python3
CONFIG   := signoff/huiretain.toml
BENCH    ?= rw
CORNER   ?= tt

.PHONY: all rtl netlists decks test sim signoff char blocks clean crossings mismatch

all: rtl

# ---------------------------------------------------------------------------
# Built from source
# ---------------------------------------------------------------------------
rtl: build/hr_ctrl.vvp build/gates/hr_ctrl_gates.spice

build/hr_ctrl.vvp: rtl/hr_clkgate.sv rtl/hr_ctrl.sv rtl/hr_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s hr_ctrl_cosim -o $@ $^

# hr_ctrl in kit cells for the power bench (Yosys, then Magic for the views)
build/gates/hr_ctrl_gates.spice: rtl/hr_clkgate.sv rtl/hr_ctrl.sv rtl/synth.py
	$(PYTHON) rtl/synth.py

# generated netlists and decks, committed beside their scripts
netlists:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) spice/gen_core.py

decks:
	$(PYTHON) benches/gen_decks.py

char:
	$(PYTHON) char/char.py

.PHONY: layout layout-png
layout:
	$(PYTHON) layout/hr_array.py

# the committed picture; needs the Python that carries klayout
layout-png: layout
	$(PYTHON_EXE) layout/render.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl layout
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Records outside CI
# ---------------------------------------------------------------------------
CORES ?= $(shell nproc)

crossings: rtl layout
	$(PYTHON) crossings/run.py -j $(CORES)

# 30 seeded samples of the margin bench at ss and ff, as three sweeps of ten
# (--seed K draws seeds K*10000+1 to K*10000+10), so that the sweeps can
# also run side by side
MISMATCH_SEEDS := 0 1 2

mismatch: rtl layout
	for k in $(MISMATCH_SEEDS); do \
		signoff sim -j $(CORES) --samples 10 --seed $$k --corner ss,ff \
			--out build/mismatch_$$k $(CONFIG) margin \
			| tee build/mismatch_$$k.log; \
	done
	$(PYTHON) benches/mismatch_table.py \
		build/mismatch_0,build/mismatch_1,build/mismatch_2 "make mismatch" \
		ss,ff 1-10,10001-10010,20001-20010

# the testmode deck's step limit against a global 0.2 ns cap, at ss and ff
STEP_CORNERS := ss ff

.PHONY: testmode-step
testmode-step: rtl layout
	$(PYTHON) benches/testmode_step.py -j 3 $(STEP_CORNERS)

clean:
	rm -rf build
