# Ebecal build and verification

PYTHON ?= python3
RTL := rtl/ebecal_pkg.sv rtl/ebecal_ctrl.sv rtl/ebecal_datapath.sv rtl/ebecal_logic.sv
CONFIG := signoff/ebecal.toml
JOBS ?= $(shell nproc)

.PHONY: all deps logic tables code test converter signoff clean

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

# generated tables and stimulus, committed with their generators
tables:
	$(PYTHON) tools/gmid_tables.py

code:
	$(PYTHON) measure/stimulus.py > benches/converter_code.inc

test: deps logic
	$(PYTHON) -m pytest -q tests

# whole converter at typical: figures and a plot of the output
converter: deps logic
	signoff sim $(CONFIG) converter --corner tt
	$(PYTHON) measure/plot_converter.py build/signoff/ebecal.sim.converter/spec/converter/tt doc/converter_tt.png

signoff: logic
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
