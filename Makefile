# wavetherm

SIGNOFF ?= signoff
CONFIG := signoff/wavetherm.toml
PYTHON ?= python3
IVERILOG ?= iverilog
LAYOUT_PYTHON ?= $(PYTHON_EXE)
# drawn blocks, each from its own script layout/BLOCK.py
DRAWN = wt_core wt_mirror wt_opamp_ptat wt_opamp_vbe
CORNERS := tt ss_cold ff_hot

.PHONY: all layout-python brownout hot ripple rejection plot-ripple cosim rtl-test readout-package budget budget-inputs test typical readout comparator control logic noise plots plot-mu plot-trim plot-startup plot-loop plot-sweep crossings missing-threshold layout layout-png extracted flow model-parameters model-jitter sweep cpu-ratio signoff clean

all: cosim

# logic sources, the generated readout package first
RTL := rtl/wt_readout_pkg.sv rtl/wt_ratio.sv rtl/wt_convert.sv rtl/wt_thermal.sv rtl/wt_digital.sv

# counter for d_cosim
build/cosim/wt_convert_cosim.vvp: rtl/wt_convert_cosim.sv rtl/wt_convert.sv rtl/wt_ratio.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s wt_convert_cosim -o $@ rtl/wt_convert_cosim.sv rtl/wt_convert.sv rtl/wt_ratio.sv

cosim: build/cosim/wt_convert_cosim.vvp

rtl-test: $(RTL)
	tests/rtl/run_tb.sh build/rtl

# temperature code constants from benches/readout.txt, into rtl/wt_readout_pkg.sv
readout-package:
	$(PYTHON) rtl/readout_package.py

budget:
	$(PYTHON) budget/wavetherm_budget.py

# operating-point ratios and delays of every corner, written to budget/measured.toml
budget-inputs: extracted
	$(PYTHON) budget/collect.py

test: cosim
	$(PYTHON) -m pytest -v
	tests/rtl/run_tb.sh build/rtl

typical: cosim extracted
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

readout: cosim extracted
	$(SIGNOFF) sim $(CONFIG) readout --corner tt
	$(PYTHON) rtl/readout_package.py

comparator: extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) comparator --corner $$corner || exit 1; done

control: extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) control --corner $$corner || exit 1; done

# counter on the oscillator model at typical, with the reset test
logic:
	$(PYTHON) benches/logic.py --folder build/logic

# reading noise estimate, into build/signoff/noise_CORNER
noise: extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --out build/signoff/noise_$$corner || exit 1; done

# datasheet plots in doc/, each from the run folder named below
SIGNOFF_RUN ?= build/signoff/wavetherm
READOUT_RUN ?= build/signoff/wavetherm.sim.readout
LINEARITY_RUN ?= $(SIGNOFF_RUN)
TRIM_RUN ?= $(SIGNOFF_RUN)
STARTUP_RUN ?= $(SIGNOFF_RUN)
LOOP_RUN ?= $(SIGNOFF_RUN)
SWEEP_DIR ?= build/sweep
RIPPLE_DIR ?= build/ripple

plots: plot-mu plot-trim plot-startup plot-loop plot-sweep plot-ripple

plot-mu:
	$(PYTHON) doc/plots/mu_vs_temperature.py --readout $(READOUT_RUN) --linearity $(LINEARITY_RUN) doc/mu_vs_temperature.png

plot-trim:
	$(PYTHON) doc/plots/trimmed_error.py --run $(TRIM_RUN) doc/trimmed_error.png

plot-startup:
	$(PYTHON) doc/plots/startup.py --run $(STARTUP_RUN) doc/startup.png

plot-loop:
	$(PYTHON) doc/plots/loop_gain.py --run $(LOOP_RUN) doc/loop_gain.png

plot-sweep:
	$(PYTHON) doc/plots/fine_sweep.py --folder $(SWEEP_DIR) doc/fine_sweep.png

plot-ripple:
	$(PYTHON) doc/plots/ripple.py --folder $(RIPPLE_DIR) doc/ripple.png

# crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_res_low ff_hot_res_high
THRESHOLDS := ss_cold_vth_high ff_hot_vth_low
CROSSING_SAMPLES ?= 10
crossings: cosim extracted
	for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim benches/crossings/wavetherm_crossings.toml trim --corner $$corner --samples $(CROSSING_SAMPLES) || exit 1; \
	    for bench in startup loop_ptat loop_vbe comparator control headroom; do \
	        $(SIGNOFF) sim benches/crossings/wavetherm_crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	    done; \
	done
	for corner in $(THRESHOLDS); do \
	    $(SIGNOFF) sim benches/crossings/wavetherm_crossings.toml trim --corner $$corner --samples 0 || exit 1; \
	done

# Python with the klayout module, named by PYTHON_EXE
layout-python:
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: set it (or LAYOUT_PYTHON) to a Python that has the klayout module, such as /opt/eda/bin/python3" >&2; exit 1; }
	@test -x "$(LAYOUT_PYTHON)" || command -v "$(LAYOUT_PYTHON)" > /dev/null || { echo "$(LAYOUT_PYTHON) is not a program: set PYTHON_EXE to a Python that has the klayout module" >&2; exit 1; }

# drawn blocks from the kit's KLayout PCells
layout: layout-python
	for block in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done

# extracted blocks for every simulation: self-heating off in the core's units, shorted dummies
# left out and the schematic's instance names restored
extracted: layout
	$(SIGNOFF) extract layout/extraction.toml $(DRAWN)
	for block in $(DRAWN); do $(PYTHON) layout/extracted.py build/extracted/$$block.spice cells/$$block.spice build/own/$$block.spice || exit 1; done

# doc/wt_core.png, doc/wt_mirror.png and doc/wt_opamp.png are generated: KLayout draws them
# from the built blocks
layout-png: layout layout-python
	$(LAYOUT_PYTHON) layout/block_png.py doc/wt_core.png build/gds/wt_core.gds
	$(LAYOUT_PYTHON) layout/block_png.py doc/wt_mirror.png build/gds/wt_mirror.gds
	$(LAYOUT_PYTHON) layout/block_png.py doc/wt_opamp.png build/gds/wt_opamp_ptat.gds build/gds/wt_opamp_vbe.gds

# whole sensor with VTH at 0 V and its counter, outside CI
missing-threshold: cosim extracted
	$(SIGNOFF) sim benches/crossings/wavetherm_crossings.toml missing_threshold --corner tt --samples 0

# whole sensor through supply ramps and dips, DOUT and READY replayed into the counter, outside CI
BROWNOUT := tt_ramp_1ms tt_dip_1v5_10us tt_dip_0v8_10us tt_dip_0v8_30us tt_ramp_10us ss_cold_ramp_10us ff_hot_ramp_10us
brownout: $(addprefix brownout-,$(BROWNOUT))

brownout-%: extracted
	$(SIGNOFF) sim benches/brownout/wavetherm_brownout.toml brownout --corner $* --samples 0 --out build/brownout/$*

# whole sensor at 140 and 150 C with both trims taken at 27 and 125 C, outside CI
hot: $(addprefix hot-,$(CORNERS))

hot-%: extracted
	$(SIGNOFF) sim benches/hot/wavetherm_hot.toml hot --corner $* --samples 0 --out build/hot/$*

# both supply slews, the 1 MHz ripple row and the coupling to VDD at typical, into build/signoff/rejection
rejection: extracted
	$(SIGNOFF) sim $(CONFIG) slew ripple coupling --corner tt -j 2 --out build/signoff/rejection

# 50 mV of supply ripple over one 64-period conversion at typical, into build/ripple, outside CI
RIPPLE := tt_10khz tt_100khz tt_1mhz tt_5mhz tt_own_0deg tt_own_90deg tt_own_180deg tt_own_270deg
ripple: $(addprefix ripple-,$(RIPPLE))

ripple-%: extracted
	$(SIGNOFF) sim benches/ripple/wavetherm_ripple.toml ripple_sweep --corner $* --samples 0 --out build/ripple/$*

# sensor logic through the stock OpenROAD flow, into build/flow
flow: $(RTL)
	$(PYTHON) flow/run.py

# model parameters of every corner, committed in model/parameters
model-parameters: extracted
	mkdir -p model/parameters
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model_parameters --corner $$corner --out build/model/$$corner || exit 1; \
	    cp build/model/$$corner/spec/model_parameters/$$corner/parameters.txt model/parameters/$$corner.txt || exit 1; \
	done

# model phase jitter of every corner from the noise estimate, committed in model/parameters
model-jitter: noise
	for corner in $(CORNERS); do \
	    $(PYTHON) model/jitter.py build/signoff/noise_$$corner/spec/noise/$$corner/post.log --corner $$corner \
	        --out model/parameters/$${corner}_jitter.txt || exit 1; \
	done

# model against the transistors, then its fine sweep with the counter at its defaults, at every corner,
# without and with the phase jitter of the noise estimate
sweep: extracted
	mkdir -p build/sweep
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/sweep/run_$$corner || exit 1; \
	    $(PYTHON) model/sweep.py build/sweep/run_$$corner/spec/model/$$corner --out build/sweep/$$corner.csv \
	        > build/sweep/$$corner.log || { cat build/sweep/$$corner.log; exit 1; }; \
	    cat build/sweep/$$corner.log; \
	    $(PYTHON) model/sweep.py build/sweep/run_$$corner/spec/model/$$corner --out build/sweep/$${corner}_jitter.csv \
	        --jitter model/parameters/$${corner}_jitter.txt > build/sweep/$${corner}_jitter.log \
	        || { cat build/sweep/$${corner}_jitter.log; exit 1; }; \
	    cat build/sweep/$${corner}_jitter.log; \
	done
	$(PYTHON) model/counter_term.py build/sweep

# CPU time of the trim bench's deck with the baseline run settings and the present ones, outside CI
cpu-ratio: extracted
	$(SIGNOFF) sim benches/cpu_ratio/wavetherm_cpu_ratio.toml cpu_ratio --corner tt --samples 0 --out build/cpu_ratio

signoff: cosim extracted
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
