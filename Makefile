SHELL := /bin/bash
comma := ,
CONFIGS := $(wildcard signoff/*.toml)

# every Python step runs in a virtual environment of the project's own, since
# a fresh machine's python3 may be externally managed (PEP 668); signoff's
# posts and commands call python3, so the environment leads PATH
VENV := $(CURDIR)/build/venv
PY := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all deps rtl gen regen test pytest signoff leak-sweep march gds tile-png rules clean

all: deps rtl gen gds

# python packages imported here
PACKAGES := numpy scipy matplotlib pytest klayout
deps: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check $(PACKAGES)
	echo $(PACKAGES) > $@

# the sleep sequencer, compiled for ngspice's d_cosim (Icarus)
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s sleep_seq_cosim \
	  -o build/rtl/sleep_seq.vvp rtl/sleep_seq_cosim.sv rtl/sleep_seq.sv

# the macro's model and its testbench; the model bench compiles its own copy
.PHONY: model
model:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/model_tb.vvp benches/model/model_tb.sv model/sram16x16.sv

# generated netlists and hosts, held equal to the committed copies by
# signoff's [[rebuilt]]; regen renews the copies
GEN := build/gen/array.sp build/gen/sram16x16.sp build/gen/march_host.sp build/gen/read_host.sp \
  build/gen/periphery.sp

gen: $(GEN)

$(GEN): | $(VENV)/installed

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

build/gen/periphery.sp: tools/gen_model_periphery.py tools/gen_top.py tools/gen_array.py cells/read_sense.sp cells/precharge.sp cells/write_driver.sp
	@mkdir -p build/gen
	$(PY) tools/gen_model_periphery.py > $@

regen: gen
	cp build/gen/array.sp build/gen/sram16x16.sp cells/
	cp build/gen/march_host.sp build/gen/read_host.sp benches/inc/
	cp build/gen/periphery.sp benches/model/

# tests and sign-off
pytest: deps
	$(PY) -m pytest -q

signoff: deps
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: deps all pytest signoff

# the main job: the march at tt, both supply ends, and its plot
MARCH_RUNS := build/signoff/sram16x16.sim.march/spec/march
MARCH_PNG ?= build/march_tt.png
march: deps all
	signoff sim signoff/sram16x16.toml march --corner tt --at vdd=0.9,1.32
	$(PY) tools/plot_march.py $(MARCH_RUNS)/tt_vdd_0.9/march.txt \
	  $(MARCH_RUNS)/tt_vdd_1.32/march.txt $(MARCH_PNG)

# datasheet plots, each from its own run named in its title
PLOTS := build/plots
LEAK_TEMPS := -20,0,20,40,60,85
.PHONY: plots plot-read plot-wake plot-leak plot-powerup
plots: plot-read plot-wake plot-leak plot-powerup tile-png
	$(MAKE) march MARCH_PNG=doc/march_tt.png

plot-read: deps all
	signoff sim signoff/sram16x16.toml read --corner ss --at vdd=0.9 --out $(PLOTS)/read
	$(PY) tools/plot_read.py $(PLOTS)/read/spec/read/ss_vdd_0.9/read.txt doc/read_ss.png \
	  "make plot-read: signoff sim read, ss, 0.9 V, -20 C (extracted tile)"

plot-powerup: deps all
	signoff sim signoff/sram16x16.toml read --corner ss --at vdd=0.9 --samples 0 --out $(PLOTS)/powerup
	$(PY) tools/plot_powerup.py $(PLOTS)/powerup/spec/read/ss_vdd_0.9/read.txt doc/powerup_ss.png \
	  "make plot-powerup: signoff sim read, ss, 0.9 V, -20 C (schematic periphery, extracted tile)"

plot-wake: deps all
	signoff sim signoff/sram16x16.toml sleep --corner ss --out $(PLOTS)/wake
	$(PY) tools/plot_wake.py $(PLOTS)/wake/spec/sleep/ss_vdd_0.9/sleep.txt doc/wake_ss.png \
	  "make plot-wake: signoff sim sleep, ss, 0.9 V, -20 C (extracted tile)"

# the leak runs exit 1 on leak_ratio, which is missed at ff; a run that gave
# no figures stops the plot
plot-leak: deps all
	signoff sim signoff/sram16x16.toml leak --corner tt,ff --at temp=$(LEAK_TEMPS) -j 2 --out $(PLOTS)/leak || true
	$(PY) -m measure.leak_temp doc/leak_temp.png \
	  "make plot-leak: signoff sim leak, tt 1.2 V and ff 1.32 V (schematic cells, extracted tile)" \
	  $(foreach c,tt ff,$(foreach t,$(subst $(comma), ,$(LEAK_TEMPS)),$(c):$(PLOTS)/leak/spec/leak/$(c)_temp_$(t).0/post.log))

# longer runs outside CI, recorded in doc/
leak-sweep: deps
	$(PY) tools/leak_sweep.py

# the drawn tile
gds: deps
	@mkdir -p build/gds
	$(PY) layout/ss_tile.py build/gds/ss_tile.gds

tile-png: gds
	$(PY) layout/plot_tile.py build/gds/ss_tile.gds doc/ss_tile.png

rules: gds
	$(PY) layout/rules.py build/gds/ss_tile.gds

# macro sleep current (doc/standby.rst). The leak runs exit 1 on leak_ratio,
# which is missed; a run that gave no figures fails the make-up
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

# inv_1 leakage against its Liberty (DR-4)
inv1-gate: deps
	$(PY) tools/inv1_gate.py

# read window and crossings (doc/read_margin.rst, doc/crossings.rst); a
# missed row at a crossing does not stop the rest
.PHONY: rwl-delay crossings
CROSSINGS := $(shell awk -F'"' '/^name = / && c {printf "%s%s", s, $$2; s=","} /^\[\[corner\]\]/ {c=1; next} {c=0}' crossings/sram16x16.toml 2>/dev/null)
CROSSING_BENCHES := leak snm tile read_path unit_read_path unit_sleepbuf seq_dcosim read

rwl-delay: deps
	$(PY) tools/rwl_delay.py

crossings: deps rtl
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do \
	  echo "== $$b"; \
	  signoff sim -j 2 crossings/sram16x16.toml $$b --corner $(CROSSINGS) --samples 0 \
	    > build/crossings/$$b.log 2>&1; \
	  tail -n 40 build/crossings/$$b.log; \
	done

clean:
	rm -rf build
