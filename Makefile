# todtap build and tests

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
MAGIC    ?= magic
PYTHON_EXE ?= python3
KIT      := ihp-sg13g2

BUILD := build
COSIM := $(BUILD)/cosim

.PHONY: all sim test test-scripts test-fsm test-cosim signoff layout-png clean

all: $(BUILD)/todtap_cal.vvp $(BUILD)/delay_chain.gds $(BUILD)/delay_chain.extracted.spice

# Whole circuit at tt, one bench at a time, then the results table
SIM_BENCHES := function duty power calib_a linearity_a linearity_b
sim: all
	@for bench in $(SIM_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/todtap.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@for bench in $(SIM_BENCHES); do \
		echo; echo "== $$bench"; \
		cat $(BUILD)/signoff/todtap.sim.$$bench/spec/table.md; \
	done

# Delay chain layout in Magic, from the kit's device generators
$(BUILD)/delay_chain.gds: layout/delay_chain.tcl
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	rm -rf $(BUILD)/layout $@
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc \
		../../layout/delay_chain.tcl < /dev/null > delay_chain.log 2>&1
	@grep '^delay_chain:' $(BUILD)/layout/delay_chain.log
	@test -s $@ || { tail -20 $(BUILD)/layout/delay_chain.log; echo "layout: no GDS written"; exit 1; }

# Delay chain extraction in Magic, capacitance only and flat
$(BUILD)/delay_chain.magic.spice: $(BUILD)/delay_chain.gds layout/delay_chain_extract.tcl
	@test -n "$(PDK_ROOT)" || { echo "extraction: PDK_ROOT is not set"; exit 1; }
	rm -rf $(BUILD)/pex $@
	mkdir -p $(BUILD)/pex
	cd $(BUILD)/pex && $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc \
		../../layout/delay_chain_extract.tcl < /dev/null > delay_chain.log 2>&1
	@grep '^delay_chain:' $(BUILD)/pex/delay_chain.log
	@test -s $@ || { tail -20 $(BUILD)/pex/delay_chain.log; echo "extraction: no netlist written"; exit 1; }

# Extracted chain with its fingers merged, the netlist that signoff simulates
$(BUILD)/delay_chain.extracted.spice: $(BUILD)/delay_chain.magic.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl $< $@

# Layout image for the documents
layout-png: $(BUILD)/delay_chain.gds
	$(PYTHON_EXE) layout/delay_chain_png.py $< doc/delay_chain.png

# Script and logic tests, then sign-off of every configuration
test: all test-scripts test-fsm test-cosim signoff

test-scripts:
	tclsh tests/all.tcl

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# FSM image for d_cosim
$(BUILD)/todtap_cal.vvp: rtl/todtap_cal.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# FSM testbench
$(BUILD)/todtap_cal_tb.vvp: rtl/todtap_cal.sv tests/todtap_cal_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-fsm: $(BUILD)/todtap_cal_tb.vvp
	$(VVP) -n $<

# d_cosim check in plain ngspice
# The run folder mirrors the project with $ROOT replaced by ".", so the path
# of the .vvp file is relative. ngspice folds the case of the .model line,
# and an absolute path would only work without upper-case letters.
test-cosim: $(BUILD)/todtap_cal.vvp
	@test -n "$(PDK_ROOT)" || { echo "test-cosim: PDK_ROOT is not set"; exit 1; }
	rm -rf $(COSIM)
	mkdir -p $(COSIM)/benches $(COSIM)/build
	cp $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit $(COSIM)/
	cp $(BUILD)/todtap_cal.vvp $(COSIM)/build/
	sed 's|\$$ROOT|.|g' benches/todtap_cal_cosim.inc > $(COSIM)/benches/todtap_cal_cosim.inc
	cp tests/cases/cosim_check.sp $(COSIM)/
	@echo "running $(COSIM)/cosim_check.sp"
	@cd $(COSIM) && PDK=$(KIT) $(NGSPICE) -b cosim_check.sp > cosim_check.log 2>&1; \
	status=$$?; \
	grep -E '^(taps|sel_tree_idle|cal_busy_fall_ns|error:|cosim_check) ' cosim_check.log; \
	if [ $$status -ne 0 ] || ! grep -q '^cosim_check passed' cosim_check.log; then \
		grep -iE 'unable|mismatched|error' cosim_check.log | head -20; \
		echo "test-cosim failed (ngspice exit $$status), log in $(COSIM)/cosim_check.log"; \
		exit 1; \
	fi

clean:
	rm -rf $(BUILD)/todtap_cal.vvp $(BUILD)/todtap_cal_tb.vvp $(COSIM) $(BUILD)/layout $(BUILD)/delay_chain.gds \
		$(BUILD)/pex $(BUILD)/delay_chain.magic.spice $(BUILD)/delay_chain.extracted.spice
