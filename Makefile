# mandl build and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := mandl_inbuf mandl_cell mandl_outbuf mandl_bias mandl_dac mandl_pd mandl_samp mandl_retime mandl_div4 mandl_clkbuf
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl check lock test crossings clean

all: netlists rtl

# XSCHEM NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@rm -f $@
	@# xschem 3.4.7 exits 10 after a good batch netlist, so the file itself is checked
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(BUILD)/xschem $< </dev/null; test $$? -le 10
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC FOR D_COSIM
RTL := rtl/mandl_ctrl_cosim.sv rtl/mandl_ctrl.sv

rtl: $(BUILD)/rtl/mandl_ctrl.vvp

$(BUILD)/rtl/mandl_ctrl.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -s mandl_ctrl_cosim -o $@ $(RTL)

# SIGN-OFF
check: all test
	signoff run signoff/mandl.toml; status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

lock: all
	signoff sim signoff/mandl.toml loop --corner tt

test:
	python3 -m pytest -q tests

# Slow and cold, and fast and hot at the low supply, outside CI
crossings: all
	signoff sim signoff/mandl.toml line --corner ss --at temp=-40
	signoff sim signoff/mandl.toml line --corner ff --at temp=105 --at vdd=1.71
	signoff sim signoff/mandl.toml bias --corner ss --at temp=-40
	signoff sim signoff/mandl.toml bias --corner ff --at temp=105 --at vdd=1.71

clean:
	rm -rf $(BUILD)
