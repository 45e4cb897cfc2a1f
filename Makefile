# navstack sram16x16: build, tests and sign-off.
# `make` builds what the benches need from source; `make test` runs the
# project's tests and sign-off (the README's test command).

SHELL := /bin/bash
PY ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all rtl gen regen test pytest signoff leak-sweep march clean

all: rtl gen

# --- the sleep sequencer, compiled for ngspice's d_cosim (Icarus) ---------
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s sleep_seq_cosim \
	  -o build/rtl/sleep_seq.vvp rtl/sleep_seq_cosim.sv rtl/sleep_seq.sv

# --- generated netlists and hosts -------------------------------------------
# `make gen` types each out again under build/gen/; signoff's [[rebuilt]]
# holds the committed copies equal to them. `make regen` renews the committed
# copies after a change of a generator.
GEN := build/gen/array.sp build/gen/sram16x16.sp build/gen/march_host.sp build/gen/read_host.sp

gen: $(GEN)

build/gen/array.sp: tools/gen_array.py
	@mkdir -p build/gen
	$(PY) tools/gen_array.py > $@

build/gen/sram16x16.sp: tools/gen_top.py
	@mkdir -p build/gen
	$(PY) tools/gen_top.py > $@

build/gen/march_host.sp: tools/gen_stimulus.py measure/program.py
	@mkdir -p build/gen
	$(PY) tools/gen_stimulus.py march stress > $@

build/gen/read_host.sp: tools/gen_stimulus.py measure/program.py
	@mkdir -p build/gen
	$(PY) tools/gen_stimulus.py read plain > $@

regen: gen
	cp build/gen/array.sp build/gen/sram16x16.sp cells/
	cp build/gen/march_host.sp build/gen/read_host.sp benches/inc/

# --- tests and sign-off -----------------------------------------------------
pytest:
	$(PY) -m pytest -q

signoff:
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: all pytest signoff

# --- the main job: the march at the typical corner, both supply ends -------
# Runs the march bench on the transistors through signoff (tt, 0.9 V and
# 1.32 V, 27 C) and plots what each read gave back.
MARCH_RUNS := build/signoff/sram16x16.sim.march/spec/march
march: all
	signoff sim signoff/sram16x16.toml march --corner tt --at vdd=0.9,1.32
	$(PY) tools/plot_march.py $(MARCH_RUNS)/tt_vdd_0.9/march.txt \
	  $(MARCH_RUNS)/tt_vdd_1.32/march.txt build/march_tt.png

# --- longer runs outside CI; their results are recorded in doc/ ---------------
# The leakage attempts of doc/leakage.rst (ff, 1.32 V, 85 C): variants of the
# cell's stacks, each run through the leak bench's deck.
leak-sweep:
	$(PY) tools/leak_sweep.py

clean:
	rm -rf build
