# ------------------------------------------------------------------------------
# Makefile    build rules of the NITAP converter
# ------------------------------------------------------------------------------

LEAVES  := nitap_bootsw nitap_ringamp nitap_cmfb nitap_sddly nitap_slewdone nitap_sarm nitap_fcmp \
           nitap_ladder nitap_mdac1 nitap_mdac nitap_dff nitap_stgctl nitap_core
NETLIST := build/netlist
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON  ?= python3

.PHONY: all deps netlists rtl test adc residues pilot sweep noise flash clean
all: netlists rtl

# ==============================================================================
# Leaf netlists
# ==============================================================================

netlists: $(LEAVES:%=$(NETLIST)/%.spice)

# A netlist carries copies of its children's subcircuits, so it is rebuilt
# whenever any schematic changes.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit header"; rm -f $@; exit 1; }

clean:
	rm -rf build

# ==============================================================================
# Control logic, Icarus models for d_cosim
# ==============================================================================

# ctrl_fast is the same RTL with a 4-cycle warm-up, for decks that start
# every CM_DC near its converged value.
rtl: build/ctrl.vvp build/ctrl_fast.vvp build/ctrl_tb.vvp build/ctrl_reset.vvp

build/ctrl.vvp: rtl/nitap_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/ctrl_fast.vvp: rtl/nitap_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Pnitap_ctrl.WARMUP_CYCLES=4 -Pnitap_ctrl.COARSE_CYCLES=0 -o $@ $<

# ==============================================================================
# Tests of the project's own scripts
# ==============================================================================

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: all deps
	$(PYTHON) -m pytest -q tests

# ==============================================================================
# Main job: typical whole-converter bench
# ==============================================================================

adc: all deps
	signoff sim signoff/nitap.toml adc_fs4 --corner tt
	cp build/signoff/nitap.sim.adc_fs4/spec/adc_fs4/tt/spectrum.png build/adc_fs4_spectrum.png
	@echo "spectrum plot: build/adc_fs4_spectrum.png"

# Stage residues at each request and flash decisions of an adc_fs4 record
# already run (make adc, or CI's folder with RECORD=build/signoff/nitap/spec/adc_fs4/tt).
# A code is read 125 ns (2.5 periods) after the CLK fall that sampled it.
RECORD ?= build/signoff/nitap.sim.adc_fs4/spec/adc_fs4/tt
residues:
	$(PYTHON) scripts/residues.py $(RECORD) --segments 8 --samples 64 --cycles 15 --latency-ns 125

# ==============================================================================
# Logic benches
# ==============================================================================

build/ctrl_tb.vvp: tb/nitap_ctrl_tb.sv rtl/nitap_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/ctrl_reset.vvp: tb/nitap_ctrl_reset_tb.sv rtl/nitap_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# ==============================================================================
# Design studies, no row
# ==============================================================================

CORNER ?= tt

# Four conversions of the whole converter: CPU seconds, time points and
# iterations from ngspice's resource report, the go or no-go before any
# long whole-converter run.
pilot: all
	signoff sim benches/studies.toml adc_pilot --corner $(CORNER) --out build/studies/pilot_$(CORNER)

sweep: all
	signoff sim benches/studies.toml stage1_sweep --corner $(CORNER) --out build/studies/sweep_$(CORNER)

noise: all
	signoff sim benches/studies.toml stage1_noise --corner $(CORNER) --out build/studies/noise_$(CORNER)

# Flash decisions against stage 6's settled residue on both sides of each
# threshold, with stage 6 loaded as in the converter.
flash: all
	signoff sim benches/studies.toml flash_step --corner $(CORNER) --out build/studies/flash_$(CORNER)
