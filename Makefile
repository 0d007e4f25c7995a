# Tokap build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl netlists layout layout-plot datasheet flow test pytest signoff typical crossings clean

all: rtl netlists layout

# calibration logic compiled for d_cosim
rtl: build/rtl/tokap_cal

build/rtl/tokap_cal: rtl/tokap_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# netlists written by scripts
netlists: circuits/tokap_trim.spice circuits/tokap_odac.spice

circuits/tokap_trim.spice: circuits/tokap_trim.py circuits/mosfet_line.py
	$(PYTHON) $<

circuits/tokap_odac.spice: circuits/tokap_odac.py circuits/mosfet_line.py
	$(PYTHON) $<

# multiplier core drawn by the kit's generators in Magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: build/layout/tokap_cmul.gds

build/layout/tokap_cmul.gds: layout/tokap_cmul.tcl circuits/tokap_cmul.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tokap_cmul.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep -E "^tokap_cmul:|rror" build/layout/magic.log || true
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no $@"; exit 1; }

# the layout plot in doc/, written by layout/plot_layout.py
layout-plot: build/layout/tokap_cmul.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/tokap_cmul_layout.png

# the calibration logic through the stock OpenROAD flow
flow: rtl
	$(PYTHON) flow/run.py

# the datasheet's plots in doc/, from the runs of signoff run signoff/tokap.toml
RUNS ?= build/signoff/tokap/spec

datasheet: layout-plot
	$(PYTHON) benches/datasheet_plots.py --runs $(RUNS) --out doc

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the README's test command
test: all pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the main job at the typical corner: calibrate from power-up, print code, Ceq and time
typical: all
	$(SIGNOFF) sim signoff/tokap.toml calibrate --corner tt --samples 0

# block benches at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
