# mandl build and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := mandl_inbuf mandl_cell mandl_outbuf mandl_bias mandl_dac mandl_pd mandl_samp mandl_retime mandl_div4 mandl_clkbuf mandl_mux8 mandl_dcc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists subckts rtl layout layout-plot flow check lock cycles loop-full loop-check coldstart coldstart-extracted relock relock-down relock-up \
  loop-frequencies model-frequencies test crossings dcc plots phase-noise clean fault-coarse-msb

all: netlists subckts rtl layout

# XSCHEM NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@rm -f $@
	@# xschem 3.4.7 exits 10 after a good batch netlist, so the file itself is checked
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(BUILD)/xschem $< </dev/null; test $$? -le 10
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# SUBCIRCUITS FOR THE EXTRACTED LINE'S BENCHES
# xschem comments out the top level's .subckt line and its continuations. signoff/mandl_line.toml includes these copies
# of the undrawn blocks that its spacing bench drives and loads the line with.
LINE_BENCH_CELLS := mandl_inbuf mandl_clkbuf mandl_div4 mandl_dac mandl_bias mandl_pd mandl_samp
SUBCKTS := $(LINE_BENCH_CELLS:%=$(BUILD)/subckt/%.spice)

subckts: $(SUBCKTS)

$(BUILD)/subckt/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(BUILD)/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^[^*]/s/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC FOR D_COSIM
# The whole-loop decks run mandl_logic under a testbench top that holds the host, and the
# transistor cycles run a host of their own.
RTL := rtl/mandl_logic.sv rtl/mandl_ctrl.sv rtl/mandl_regs.sv
RTL_INCLUDES := rtl/mandl_hop_table.svh
COSIM := bench/mandl_logic_cosim.sv

rtl: $(BUILD)/rtl/mandl_logic_cosim.vvp $(BUILD)/rtl/lock_cycles_host.vvp

$(BUILD)/rtl/mandl_logic_cosim.vvp: $(COSIM) $(RTL) $(RTL_INCLUDES)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -I rtl -s mandl_logic_cosim -o $@ $(COSIM) $(RTL)

$(BUILD)/rtl/lock_cycles_host.vvp: bench/lock_cycles_host.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s lock_cycles_host -o $@ $<

# LAYOUT
# The drawn line, from the Magic script alone. A script that stops on an error leaves no GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/gds/mandl_line.gds

$(BUILD)/gds/mandl_line.gds: layout/mandl_line.tcl
	@mkdir -p $(BUILD)/gds
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/mandl_line.tcl </dev/null >$(BUILD)/gds/mandl_line.log 2>&1
	@test -s $@ || { echo "no GDS from layout/mandl_line.tcl, see $(BUILD)/gds/mandl_line.log"; exit 1; }

# The committed plot doc/layout.png is written by layout/plot.py from this GDS.
PYTHON_EXE ?= python3

layout-plot: $(BUILD)/gds/mandl_line.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot.py $< --out doc/layout.png

# LOGIC FLOW
# mandl_logic through the stock ORFS flow into build/flow, timed at the slow and fast corners.
flow:
	bash flow/run

# SIGN-OFF
# The pending list is printed first. The two configurations run side by side on the eight cores,
# the drawn line's on two and the main one on six, and the main one's log follows the line's, so
# that the last line is the verdict of signoff/mandl.toml.
LINE_JOBS := 2
MAIN_JOBS := 6

check: all test
	@echo "--- signoff/pending"; cat signoff/pending
	@mkdir -p $(BUILD)
	status=0; \
	signoff run -j $(MAIN_JOBS) signoff/mandl.toml > $(BUILD)/signoff_mandl.log 2>&1 & main=$$!; \
	signoff run -j $(LINE_JOBS) signoff/mandl_line.toml || status=1; \
	tail --pid=$$main -n +1 -f $(BUILD)/signoff_mandl.log; \
	wait $$main || status=1; \
	exit $$status

lock: all
	signoff sim signoff/mandl.toml loop --corner tt -j 1 --out $(BUILD)/lock

# WHOLE TRANSISTOR LOOP
# mandl_logic by d_cosim from a preset found in the run, at every corner, outside CI. loop-check
# runs the same start for 200 reference cycles at half the step cap, to compare with the tt run.
LOOP_CORNERS := tt,ss,ff

loop-full: all
	signoff sim signoff/mandl.toml loop_full --corner $(LOOP_CORNERS) -j 3 --out $(BUILD)/loop_full

loop-check: all
	signoff sim signoff/mandl.toml loop_check --corner tt -j 1 --out $(BUILD)/loop_check

# The loop bench's transistor cycles alone, for work on the core
cycles: all
	signoff sim signoff/mandl.toml lock_cycles --corner tt -j 1 --out $(BUILD)/cycles

# The transistor loop from reset through the search, outside CI
coldstart: all
	signoff sim signoff/mandl.toml coldstart --corner tt -j 1 --out $(BUILD)/coldstart

# The 400 MHz cold start on the extracted line at the slowest cases, ss and then ss at -40 C, from
# reset through the search, outside CI. The search at ss takes about 2.3 us of the 4 us run.
COLDSTART_STOP := 4u

coldstart-extracted: all
	signoff sim signoff/mandl.toml coldstart --corner ss -j 1 --at stop=$(COLDSTART_STOP) --out $(BUILD)/coldstart_ss
	signoff sim signoff/mandl.toml coldstart --corner ss -j 1 --at stop=$(COLDSTART_STOP) --at temp=-40 --out $(BUILD)/coldstart_ss_cold

# RELOCK
# The whole transistor loop at tt, locked from the host's preset at the first frequency, through a
# reference step to the second, outside CI. The down run steps after 400 cycles at 400 MHz and runs
# 2.8 us at 200 MHz, and the up run steps after 360 cycles at 200 MHz and runs 1.4 us at 400 MHz.
RELOCK_UP := --at first_period=5n --at first_cycles=360 --at period=2.5n --at stop=3.2u

relock: relock-down relock-up

relock-down: all
	signoff sim signoff/mandl.toml relock --corner tt -j 1 --out $(BUILD)/relock_down

relock-up: all
	signoff sim signoff/mandl.toml relock --corner tt -j 1 $(RELOCK_UP) --out $(BUILD)/relock_up

# ACROSS 200 TO 400 MHZ
# The loop bench's two runs at tt at 200 and 300 MHz and, as CI runs it, at 400 MHz, and the model's
# settling at every corner at 200 to 400 MHz in 50 MHz steps, outside CI. The model's table lands in
# build/model_frequencies/frequencies.md.
LOOP_PERIODS := 5n,3.33333n
MODEL_RUNS := $(BUILD)/model_frequencies/spec/model_frequencies

# The 200 and 300 MHz runs miss the 400 MHz limits of the phase error and dither rows, so the
# 400 MHz run goes ahead of the exit status.
loop-frequencies: all
	status=0; \
	signoff sim signoff/mandl.toml loop --corner tt -j 1 --at period=$(LOOP_PERIODS) --out $(BUILD)/loop_frequencies || status=1; \
	signoff sim signoff/mandl.toml loop --corner tt -j 1 --out $(BUILD)/loop_frequencies_400 || status=1; \
	exit $$status

model-frequencies: all
	signoff sim signoff/mandl.toml model_frequencies --corner tt,ss,ff -j 1 --out $(BUILD)/model_frequencies
	python3 bench/frequency_table.py $(foreach corner,tt ss ff,--run $(corner)=$(MODEL_RUNS)/$(corner)/command.log) \
	  --out $(BUILD)/model_frequencies/frequencies.md

test:
	python3 -m pytest -q tests

# CROSSINGS
# Each block's shortest bench at the crossing corners of bench/crossings.toml, outside CI. The
# table of rows lands in build/crossings/spec/table.md.
CROSSING_BENCHES := buffers pd retime div4 bias line dac
CROSSING_CORNERS := ss_cold,ff_hot_low_supply,ss_passives_low,ff_passives_high

# The loop bench at the slow-cold and fast-hot crossings
CROSSING_LOOP_CORNERS := ss_cold,ff_hot_low_supply

crossings: all
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out $(BUILD)/crossings
	signoff sim bench/crossings.toml loop --corner $(CROSSING_LOOP_CORNERS) -j 2 --out $(BUILD)/crossings_loop

# DUTY CORRECTOR
# The dcc bench at tt, ss and ff, outside CI. The table of rows lands in build/dcc/spec/table.md.
DCC_CORNERS := tt,ss,ff

dcc: all
	signoff sim bench/dcc.toml dcc --corner $(DCC_CORNERS) -j 3 --out $(BUILD)/dcc

# DATASHEET PLOTS
# The lock transient is drawn from the tt run of the whole loop, so `make loop-full` must have run first.
PLOT_CORNERS := tt ss ff
LOOP_RUN := $(BUILD)/loop_full/spec/loop_full/tt

plots: all
	python3 -c 'import matplotlib' || { echo "make plots needs matplotlib"; exit 1; }
	for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/mandl.toml line --corner $$corner --out $(BUILD)/plots/line_$$corner || exit 1; \
	done
	python3 doc/plots.py tuning $(foreach corner,$(PLOT_CORNERS),--line $(corner)=$(BUILD)/plots/line_$(corner)/spec/line/$(corner)/line_delays.txt) --out doc/tuning_curves.png
	python3 doc/plots.py lock --taps $(LOOP_RUN)/loop_taps.txt --codes $(LOOP_RUN)/loop_codes.txt --log $(LOOP_RUN)/run.log --vdd 1.8 --out doc/lock_transient.png

# The phase noise by source is drawn from the budget bench at tt.
BUDGET_RUN := $(BUILD)/plots/budget_tt/spec/budget/tt

phase-noise: all
	signoff sim signoff/mandl.toml budget --corner tt -j 1 --out $(BUILD)/plots/budget_tt
	python3 doc/plots.py phase --table $(BUDGET_RUN)/phase_noise.txt --log $(BUDGET_RUN)/command.log --corner tt --out doc/phase_noise.png

clean:
	rm -rf $(BUILD)

# FAULT NOT CAUGHT ON THE SCHEMATIC
# The coarse MSB drawn with four units is aimed at range_fast_end, which it misses on the
# schematic. It runs on a copy of the tracked sources at the slow corner, outside CI.
FAULT_COPY := $(BUILD)/fault_coarse_msb

fault-coarse-msb:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/coarse_msb_four_units.patch && $(MAKE) netlists layout
	cd $(FAULT_COPY) && signoff sim signoff/mandl.toml line --corner ss -j 1 --out build/line_ss
