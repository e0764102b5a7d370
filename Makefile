# wavetherm

SIGNOFF ?= signoff
CONFIG := signoff/wavetherm.toml
PYTHON ?= python3
IVERILOG ?= iverilog
CORNERS := tt ss_cold ff_hot

.PHONY: all cosim rtl-test budget test typical readout comparator crossings signoff clean

all: cosim

# counter for d_cosim
build/cosim/wt_convert_cosim.vvp: rtl/wt_convert_cosim.sv rtl/wt_convert.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s wt_convert_cosim -o $@ rtl/wt_convert_cosim.sv rtl/wt_convert.sv

cosim: build/cosim/wt_convert_cosim.vvp

rtl-test:
	tests/rtl/run_tb.sh build/rtl

budget:
	$(PYTHON) budget/wavetherm_budget.py

test: cosim
	$(PYTHON) -m pytest -v
	tests/rtl/run_tb.sh build/rtl

typical: cosim
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

readout: cosim
	$(SIGNOFF) sim $(CONFIG) readout --corner tt

comparator:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) comparator --corner $$corner || exit 1; done

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
