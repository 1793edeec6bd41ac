# Ebecal build and verification

PYTHON ?= python3
RTL := rtl/ebecal_pkg.sv rtl/ebecal_ctrl.sv rtl/ebecal_datapath.sv rtl/ebecal_logic.sv
CONFIG := signoff/ebecal.toml
JOBS ?= $(shell nproc)

.PHONY: all deps logic layout layout-picture array-sigma tables code test converter converter-clocked signoff clean

all: logic

# Python packages that the measurements and plots import
deps: build/deps.stamp

build/deps.stamp:
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --no-cache-dir gdstk scipy matplotlib pytest numpy
	touch $@

# logic: co-simulation image and mapped netlist
logic: build/logic/ebecal_cosim.vvp build/logic/ebecal_logic.v

build/logic/ebecal_cosim.vvp: $(RTL) benches/cosim/ebecal_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/ebecal_logic.v: $(RTL) flow/synth.tcl
	mkdir -p $(@D)
	OUT=$@ TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl

# drawn unit array
layout: deps build/gds/ebecal_array.gds

build/gds/ebecal_array.gds: layout/ebecal_array.py
	$(PYTHON) layout/ebecal_array.py $@

# picture of the drawn array with its stack map, committed with its generator
layout-picture: layout
	$(PYTHON) layout/plot_array.py build/gds/ebecal_array.gds doc/ebecal_array.png

# mismatch of the drawn array at tt: each unit against the reference over 20 samples
# signoff draws mismatch only for a row with samples, so a configuration made here adds one as a
# stretch row.
SIGMA := build/array_sigma.toml
array-sigma: layout
	printf '%s\n' 'include = "signoff/ebecal_array.toml"' '' \
	  '[[bench]]' 'name = "array_sigma"' 'deck = "benches/array_sigma.sp"' '' \
	  '[[spec]]' 'name = "unit_spread"' 'about = "Spread of the 15 drawn units in one draw"' \
	  'figure = "array_sigma.unit_spread_pct"' 'max = 100' 'unit = "%"' 'stretch = true' \
	  'samples = 20' 'corners = ["tt"]' 'reason = "a mismatch check outside CI"' > $(SIGMA)
	signoff sim $(SIGMA) array_sigma --corner tt -j 2
	$(PYTHON) measure/array_sigma.py build/signoff/array_sigma.sim.array_sigma/spec/array_sigma

# generated tables and stimulus, committed with their generators
tables:
	$(PYTHON) tools/gmid_tables.py

code:
	$(PYTHON) measure/stimulus.py > benches/converter_code.inc

test: deps logic
	$(PYTHON) -m pytest -q tests

# whole converter at typical: figures and a plot of the output
# The plot is drawn even when a figure misses its limit, and the target then fails with signoff's status.
converter: deps logic
	signoff sim $(CONFIG) converter --corner tt; status=$$?; \
	$(PYTHON) measure/plot_converter.py build/signoff/ebecal.sim.converter/spec/converter/tt doc/converter_tt.png \
	&& exit $$status

# whole converter with clk_dac running through reset and calibration, on mismatch samples at typical
# signoff draws mismatch only for a row with two or more samples, so a configuration made here adds
# that row as a stretch row, and the deck's clock start is moved by --at.
CLOCKED := build/converter_clocked.toml
converter-clocked: deps logic
	printf '%s\n' 'include = "$(CONFIG)"' '' \
	  '[[bench]]' 'name = "converter_clocked"' 'deck = "benches/converter.sp"' \
	  'post = "python3 measure/converter.py"' 'minutes = 240' '' \
	  '[[spec]]' 'name = "clocked_sine"' \
	  'about = "Whole converter with clk_dac running through reset and calibration: worst sampled error"' \
	  'figure = "converter_clocked.sine_error_lsb"' 'max = 1.0' 'unit = "LSB"' 'stretch = true' \
	  'samples = 2' 'corners = ["tt"]' 'reason = "a long run outside CI, at typical only"' > $(CLOCKED)
	signoff sim $(CLOCKED) converter_clocked --corner tt --at dac_early=4400 -j 2; status=$$?; \
	for log in build/signoff/converter_clocked.sim.converter_clocked/spec/converter_clocked/*/post.log; do \
	  echo "== $$log"; grep -E '^(slot|table|cal_done|worst)' $$log; done; exit $$status

signoff: logic layout
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
