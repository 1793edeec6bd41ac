# Ebecal build and verification

PYTHON ?= python3
RTL := rtl/ebecal_pkg.sv rtl/ebecal_ctrl.sv rtl/ebecal_datapath.sv rtl/ebecal_logic.sv
CONFIG := signoff/ebecal.toml
JOBS ?= $(shell nproc)

.PHONY: all deps logic flow layout layout-picture array-sigma tables code test converter converter-clocked \
        crossings drift datasheet-plots signoff clean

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

# logic placed and routed by the stock OpenROAD flow, with its violation count and slacks
flow:
	bash flow/flow.sh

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
converter: deps logic layout
	signoff sim $(CONFIG) converter --corner tt; status=$$?; \
	$(PYTHON) measure/plot_converter.py build/signoff/ebecal.sim.converter/spec/converter/tt doc/converter_tt.png \
	&& exit $$status

# whole converter with clk_dac running through reset and calibration, on mismatch samples at typical
# signoff draws mismatch only for a row with two or more samples, so a configuration made here adds
# that row as a stretch row, and the deck's clock start is moved by --at.
CLOCKED := build/converter_clocked.toml
converter-clocked: deps logic layout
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

# short testbenches at every crossing of the specification's ranges, and linearity at the headroom
# corner and with the two supplies apart; the figures go into doc/crossings.rst
CROSSINGS := crossings/ebecal_crossings.toml
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_rhigh,ss_hot_rlow,ss_cold_rlow,ff_hot_rhigh,vdda_high,vddd_high
crossings: deps logic layout
	signoff sim $(CROSSINGS) opamp startup settle comparator carry --corner $(CROSSING_CORNERS) -j $(JOBS) \
	  --out build/signoff/crossings_short; short=$$?; \
	signoff sim $(CROSSINGS) linearity --corner ss_hot_rhigh,ss_hot_rlow -j $(JOBS) \
	  --out build/signoff/crossings_headroom; headroom=$$?; \
	signoff sim $(CROSSINGS) linearity --corner vdda_high --samples 2 -j $(JOBS) \
	  --out build/signoff/crossings_supplies; supplies=$$?; \
	test $$short$$headroom$$supplies = 000

# calibration at one temperature end and DC sweeps at the other, at tt on two mismatch samples
# signoff draws mismatch only for a row with two or more samples, so the configuration made here
# adds stretch rows on the swept figures.
DRIFT := build/drift.toml
CELLS := ["ebecal_array", "ebecal_lsbs", "ebecal_caldac", "ebecal_bias", "ebecal_opamp", "ebecal_driver", \
          "ebecal_clock", "ebecal_comparator"]
# The sweep at -40 C starts from the reset levels of the same sample's calibration at -40 C, which
# the first half of the target makes; from the levels at 85 C it fell back to gmin stepping.
DRIFT_LEVELS := build/signoff/drift_hot/spec/drift_hot/tt_temp_-40.0_sample_{sample}/calibration.log
drift: deps logic layout
	mkdir -p build
	printf '%s\n' 'include = "$(CONFIG)"' '' \
	  '[[bench]]' 'name = "drift_hot"' 'command = "python3 measure/linearity_bench.py --sweep-temp 85"' \
	  'cell = $(CELLS)' 'minutes = 60' '' \
	  '[[bench]]' 'name = "drift_cold"' \
	  'command = "python3 measure/linearity_bench.py --sweep-temp -40 --sweep-levels $(DRIFT_LEVELS)"' \
	  'cell = $(CELLS)' 'minutes = 60' '' \
	  '[[spec]]' 'name = "drift_hot_inl"' 'about = "Calibrated at -40 C, swept at 85 C: peak INL after calibration"' \
	  'figure = "drift_hot.inl_after_drift_lsb"' 'max = 1.0' 'unit = "LSB"' 'stretch = true' \
	  'samples = 2' 'corners = ["tt"]' 'reason = "a long run outside CI, at typical process"' '' \
	  '[[spec]]' 'name = "drift_cold_inl"' 'about = "Calibrated at 85 C, swept at -40 C: peak INL after calibration"' \
	  'figure = "drift_cold.inl_after_drift_lsb"' 'max = 1.0' 'unit = "LSB"' 'stretch = true' \
	  'samples = 2' 'corners = ["tt"]' 'reason = "a long run outside CI, at typical process"' > $(DRIFT)
	signoff sim $(DRIFT) drift_hot --corner tt --at temp=-40 -j $(JOBS) --out build/signoff/drift_hot; hot=$$?; \
	signoff sim $(DRIFT) drift_cold --corner tt --at temp=85 -j $(JOBS) --out build/signoff/drift_cold; cold=$$?; \
	for log in build/signoff/drift_*/spec/drift_*/*/command.log; do \
	  echo "== $$log"; grep -E '^(inl|dnl|worst_carry|drift_sweep_temp|cal_cycles)' $$log; done; \
	test $$hot$$cold = 00

# datasheet's plots from the spec folder of a sign-off run, committed with their generator
RUN ?= build/signoff/ebecal/spec
datasheet-plots: deps
	$(PYTHON) measure/plot_datasheet.py $(RUN) --out doc

signoff: logic layout
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
