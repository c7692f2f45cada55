SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/adpll.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.sp)
RTL := $(filter-out rtl/cosim/%,$(wildcard rtl/*.sv))

.PHONY: all deps netlists rtl sim test unit signoff plots clean tdc-sweep crossings wire2x
.DELETE_ON_ERROR:

all: deps netlists rtl

# PYTHON PACKAGES
# NumPy, SciPy and cocotb come from PyPI where they are missing, so both README commands set up a new machine.
deps:
	@$(PYTHON) -c 'import numpy, scipy, cocotb, matplotlib, pytest' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# XSCHEM LEAF CELLS
netlists: $(NETLISTS)

build/netlist/%.sp: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { cat $@.log; echo "xschem gave no subckt $* in $@"; exit 1; }

# LOGIC FOR D_COSIM
rtl: build/rtl/adpll_cosim.vvp build/rtl/loop_cosim.vvp build/rtl/loop_behavioural.vvp build/rtl/loop_divider.vvp

build/rtl/adpll_cosim.vvp: $(RTL) rtl/cosim/adpll_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adpll_cosim $^

build/rtl/loop_cosim.vvp: $(RTL) rtl/cosim/adpll_cosim.sv benches/behavioural/loop_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_cosim $^

# BEHAVIOURAL DIVIDER OF THE SETTLING RUN AT SS AND FF, ALONE AND BESIDE THE LOGIC
build/rtl/loop_behavioural.vvp: $(RTL) rtl/cosim/adpll_cosim.sv benches/behavioural/loop_cosim.sv \
  benches/behavioural/loop_divider.sv benches/behavioural/loop_behavioural.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_behavioural $^

build/rtl/loop_divider.vvp: benches/behavioural/loop_divider.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_divider $^

# MAIN JOB: THE LOOP AT TYPICAL
sim: all
	signoff sim $(CONFIG) loop --corner tt

# LOCK TRANSIENT PLOT OF THE LAST `make sim`, TUNING CURVES OF THE BANDS BENCH AT TT
plots:
	$(PYTHON) benches/plot_lock.py build/signoff/adpll.sim.loop/spec/loop/tt doc/lock_tt.png \
	  --title "Loop bench at tt, every block as transistors (make sim)"
	$(PYTHON) benches/plot_phase_noise.py build/signoff/adpll.sim.model/spec/model/tt doc/phase_noise_tt.png \
	  --title "Model bench at tt: estimate from ISF kicks, .noise and quantization"
	$(MAKE) doc/tuning_tt.png

doc/tuning_tt.png: benches/plot_tuning.py
	signoff sim $(CONFIG) bands --corner tt --out build/signoff/bands.tt
	$(PYTHON) benches/plot_tuning.py build/signoff/bands.tt/spec/bands/tt_temp_-40 build/signoff/bands.tt/spec/bands/tt_temp_105 \
	  --output $@ --title "Bands bench at tt, -40 and 105 C, oscillator schematic (signoff sim bands --corner tt)"

# WHOLE CHECK
unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build

# CONVERTER SWEEP OUTSIDE CI
# 104 windows in eighth stages on the nominal devices and on each of the five seeds, at both temperature ends.
# Both temperatures run at once on four processes each, alone on the machine, in about 65 minutes.
tdc-sweep: all
	@mkdir -p build
	commit=$$(git rev-parse --short HEAD); \
	  TDC_SWEEP=full TDC_PROCESSES=4 signoff sim $(CONFIG) tdc --corner tt -j 2 --out build/signoff/tdc_sweep \
	  > build/tdc_sweep.log 2>&1; \
	  status=$$?; $(PYTHON) benches/tdc_record.py build/tdc_sweep.log build/signoff/tdc_sweep/spec/tdc doc/tdc_sweep.rst \
	  $$commit; exit $$status

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at ss -40 C, ff 105 C at 0.665 V, and cscale against the transistors at ss and ff.
# Two runs at a time on one ngspice thread each, in about 30 minutes.
crossings: all
	$(PYTHON) benches/crossings.py

# DOUBLED WIRE LOAD OUTSIDE CI
# Every bench with corners at wire = 2, set against the whole check at wire = 1 of the same tree (make test first).
wire2x: all
	@test -f build/signoff/adpll/report.json || { echo "wire2x: no report of a whole check, run make test first"; exit 1; }
	commit=$$(git rev-parse --short HEAD); \
	  signoff sim $(CONFIG) bands tdc_gain tdc power model loop --at wire=2 --out build/signoff/wire2x \
	  > build/wire2x.log 2>&1; \
	  status=$$?; $(PYTHON) benches/margins.py build/signoff/adpll/report.json doc/margins.rst \
	  $$commit "at commit $$commit" build/wire2x.log && exit $$status
