# navstack sram16x16: build, tests and sign-off.
# `make` builds what the benches need from source; `make test` runs the
# project's tests and sign-off (the README's test command).

SHELL := /bin/bash
PY ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps rtl gen regen test pytest signoff leak-sweep march gds tile-png rules clean

all: rtl gen gds

# Python packages that the measures, the layout scripts and the tests import
deps:
	$(PY) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest klayout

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

test: deps all pytest signoff

# --- the main job: the march at the typical corner, both supply ends -------
# Runs the march bench on the transistors through signoff (tt, 0.9 V and
# 1.32 V, 27 C) and plots what each read gave back.
MARCH_RUNS := build/signoff/sram16x16.sim.march/spec/march
march: deps all
	signoff sim signoff/sram16x16.toml march --corner tt --at vdd=0.9,1.32
	$(PY) tools/plot_march.py $(MARCH_RUNS)/tt_vdd_0.9/march.txt \
	  $(MARCH_RUNS)/tt_vdd_1.32/march.txt build/march_tt.png

# --- longer runs outside CI; their results are recorded in doc/ ---------------
# The leakage attempts of doc/leakage.rst (ff, 1.32 V, 85 C): variants of the
# cell's stacks, each run through the leak bench's deck.
leak-sweep:
	$(PY) tools/leak_sweep.py

# --- the drawn tile: its GDS, its plot and the project's own rule measure ---
gds:
	@mkdir -p build/gds
	$(PY) layout/ss_tile.py build/gds/ss_tile.gds

tile-png: gds
	$(PY) layout/plot_tile.py build/gds/ss_tile.gds doc/ss_tile.png

rules: gds
	$(PY) layout/rules.py build/gds/ss_tile.gds

# The macro's sleep current for the datasheet (no row): the standby bench and
# the leak bench at ff, 1.32 V, 85 C and tt, 1.2 V, 27 and 37 C, then the
# array's current held to its make-up (doc/standby.rst). The leak runs exit 1
# on leak_ratio, which is missed; a run that gave no figures fails the make-up.
STANDBY := build/standby
.PHONY: standby inv1-gate
standby: all
	signoff sim standby/standby.toml standby --corner ff,tt,tt37 -j 2 --out $(STANDBY)/sim
	signoff sim signoff/sram16x16.toml leak --corner ff --out $(STANDBY)/leak_ff || true
	signoff sim signoff/sram16x16.toml leak --corner tt --at temp=27,37 --out $(STANDBY)/leak_tt || true
	@for c in ff:leak_ff/spec/leak/ff tt:leak_tt/spec/leak/tt_temp_27.0 \
	  tt37:leak_tt/spec/leak/tt_temp_37.0; do echo "== $${c%%:*}"; \
	  $(PY) -m measure.standby makeup $(STANDBY)/sim/spec/standby/$${c%%:*}/post.log \
	    $(STANDBY)/$${c#*:}/post.log || exit 1; done

# DR-4: the kit's inv_1 leakage, gate current included, against its fast Liberty files
inv1-gate:
	$(PY) tools/inv1_gate.py

# --- the read window and the crossings (doc/read_margin.rst, doc/crossings.rst)
# rwl-delay: ROW15 of the read-path bench later step by step at ss, no
# mismatch, until the read fails (DR-8). crossings: each block's shortest
# bench and the macro's read once at each crossing of crossings/sram16x16.toml,
# two simulations at a time; a missed row does not stop the rest.
.PHONY: rwl-delay crossings
CROSSINGS := $(shell awk -F'"' '/^name = / && c {printf "%s%s", s, $$2; s=","} /^\[\[corner\]\]/ {c=1; next} {c=0}' crossings/sram16x16.toml 2>/dev/null)
CROSSING_BENCHES := leak snm tile read_path unit_read_path unit_sleepbuf seq_dcosim read

rwl-delay:
	$(PY) tools/rwl_delay.py

crossings: rtl
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do \
	  echo "== $$b"; \
	  signoff sim -j 2 crossings/sram16x16.toml $$b --corner $(CROSSINGS) --samples 0 \
	    > build/crossings/$$b.log 2>&1; \
	  tail -n 40 build/crossings/$$b.log; \
	done

clean:
	rm -rf build
