# Tokap build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl netlists test pytest signoff typical clean

all: rtl netlists

# calibration logic compiled for d_cosim
rtl: build/rtl/tokap_cal

build/rtl/tokap_cal: rtl/tokap_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# netlists written by scripts
netlists: circuits/tokap_trim.spice

circuits/tokap_trim.spice: circuits/tokap_trim.py
	$(PYTHON) $<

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

clean:
	rm -rf build
