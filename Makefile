# WANDL build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BUILD    := build

CELLS := bias idac ring_core replica_bias prop_path d2s prescaler counters bbpd ref_buffer out_buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists logic synth test test-measure test-logic test-netlists loop model-faults plots div idac-dnl startup clean

all: netlists logic

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit; xschem wants its own HOME folder
$(BUILD)/netlist/%.spice: analog/%.sch analog/%.sym
	@mkdir -p $(BUILD)/netlist $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*" >&2; rm -f $@; exit 1; }

logic: $(BUILD)/logic/wandl_cosim.vvp

$(BUILD)/logic/wandl_cosim.vvp: $(RTL) bench/loop/wandl_cosim.sv
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -o $@ $(RTL) bench/loop/wandl_cosim.sv

# Cells, flops and area of the logic on sky130_fd_sc_hd at tt
synth: $(RTL)
	$(PYTHON) tools/synth.py

test: test-measure test-logic test-netlists

test-measure:
	$(PYTHON) -m pytest -q tests --ignore=tests/test_netlists.py

LOGIC_TESTS := $(basename $(notdir $(wildcard tests/logic/tb_*.sv)))

test-logic: $(LOGIC_TESTS:%=test-logic-%)

# A testbench passes only if it reports its count with no failure
test-logic-%: tests/logic/%.sv $(RTL) bench/logic/crossing_monitor.sv $(wildcard bench/logic/*.svh tests/logic/*.svh)
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -I bench/logic -I tests/logic -o $(BUILD)/logic/$*.vvp $(RTL) bench/logic/crossing_monitor.sv $<
	vvp -n $(BUILD)/logic/$*.vvp | tee $(BUILD)/logic/$*.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/logic/$*.log

test-netlists: netlists
	$(PYTHON) -m pytest -q tests/test_netlists.py

# Typical closed loop: the whole transistor loop from its preset to lock
loop: all
	$(PYTHON) bench/follow.py signoff/wandl.toml loop --corner tt

# Each planted model fault replayed against the transistor runs of one loop
# bench run at tt; the loop bench runs first unless its state is there
MODEL_STATE ?= $(BUILD)/model_faults/loop/spec/loop/tt/loop_state.json
model-faults: all
	test -f $(MODEL_STATE) || signoff sim signoff/wandl.toml loop --corner tt --out $(BUILD)/model_faults/loop
	$(PYTHON) tools/model_faults.py $(MODEL_STATE)

# Divider: every ordered pair of N at every corner (8 to 10 CPU minutes a corner)
div: all
	for corner in tt ss_hot ff_cold; do signoff sim signoff/wandl.toml div_pairs --corner $$corner || exit 1; done

# DAC DNL at every carry with 20 fixed mismatch seeds at every corner
idac-dnl: all
	for corner in tt ss_hot ff_cold; do signoff sim signoff/wandl.toml idac --corner $$corner --samples 20 || exit 1; done

# Start-up from supply ramps against the operating point, at every corner
startup: all
	$(PYTHON) -m pytest -q tests/test_startup.py
	for corner in tt ss_hot ff_cold; do signoff sim signoff/wandl.toml startup --corner $$corner || exit 1; done

# Tuning curves and lock transient at tt for the documents
plots: all
	signoff sim signoff/wandl.toml osc --corner tt
	$(PYTHON) bench/osc/plot.py $(BUILD)/signoff/wandl.sim.osc/spec/osc/tt doc/tuning_tt.png
	signoff sim signoff/wandl.toml loop --corner tt
	$(PYTHON) bench/loop/plot.py $(BUILD)/signoff/wandl.sim.loop/spec/loop/tt doc/lock_tt.png

clean:
	rm -rf $(BUILD)
