# todtap build and tests

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
MAGIC    ?= magic
PYTHON_EXE ?= python3
KIT      := ihp-sg13g2

BUILD := build

# cores for the runs outside CI, for example SIGNOFF_JOBS="-j 4"
SIGNOFF_JOBS ?=
COSIM := $(BUILD)/cosim

.PHONY: all sim mismatch calib-duty crossings mux-linearity sel-change tree-timing power-b jitter short-chain plots test test-scripts test-fsm test-cosim signoff layout-png clean

all: $(BUILD)/todtap_cal.vvp $(BUILD)/delay_chain.gds $(BUILD)/delay_chain.extracted.spice

# Whole circuit at tt, side by side with one run folder each, then the
# results table and the wall time
SIM_BENCHES := calib_a function duty power linearity_a linearity_b chain_ratio
SIM_OUT := $(BUILD)/sim
sim: all $(BUILD)/delay_chain.gds
	@rm -rf $(SIM_OUT); mkdir -p $(SIM_OUT)
	@start=$$(date +%s); \
	for bench in $(SIM_BENCHES); do \
		echo "== starting $$bench at tt"; \
		( signoff sim signoff/todtap.toml $$bench --corner tt --samples 0 \
			--out $(SIM_OUT)/$$bench > $(SIM_OUT)/$$bench.log 2>&1; \
			echo $$? > $(SIM_OUT)/$$bench.status ) & \
	done; \
	wait; \
	failed=0; \
	for bench in $(SIM_BENCHES); do \
		echo; echo "== $$bench (exit $$(cat $(SIM_OUT)/$$bench.status))"; \
		cat $(SIM_OUT)/$$bench/spec/table.md 2>/dev/null || tail -5 $(SIM_OUT)/$$bench.log; \
		test "$$(cat $(SIM_OUT)/$$bench.status)" = 0 || failed=1; \
	done; \
	echo; echo "make sim wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$failed

# Ten fixed-seed mismatch samples of each linearity bench at tt, ss and
# ss_cold, once outside CI (CI runs ff); the table is in
# build/mismatch/spec/table.md
mismatch: all
	signoff sim datasheet/mismatch.toml linearity_a linearity_b \
		--corner tt,ss,ss_cold --samples 10 --out $(BUILD)/mismatch $(SIGNOFF_JOBS) \
		> $(BUILD)/mismatch.log 2>&1; status=$$?; cat $(BUILD)/mismatch.log; exit $$status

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

# Range-A calibration at the slowest corner with a 45% and a 55% clock
# (design review R22), once outside CI
calib-duty: all
	signoff sim signoff/todtap.toml calib_a --corner ss_cold --at duty=0.45,0.55 \
		--out $(BUILD)/calib_duty $(SIGNOFF_JOBS) \
		> $(BUILD)/calib_duty.log 2>&1; status=$$?; cat $(BUILD)/calib_duty.log; exit $$status

# Crossed corners, once outside CI; the table is in
# build/crossings/spec/table.md
CROSSING_BENCHES := power tree chain_ratio launch bias
crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) \
		--corner ff_hot,ss_bcs,ff_wcs --out $(BUILD)/crossings $(SIGNOFF_JOBS) \
		> $(BUILD)/crossings.log 2>&1; status=$$?; cat $(BUILD)/crossings.log; exit $$status

# Runs for the datasheet, once outside CI; each log and table is under
# build/datasheet. INL and DNL at mux_out, ten mismatch samples at ff in
# each range (about 19,000 CPU-s)
DATASHEET := $(BUILD)/datasheet
mux-linearity: all
	@mkdir -p $(DATASHEET)
	signoff sim datasheet/datasheet.toml mux_linearity_a mux_linearity_b \
		--corner ff --samples 10 --out $(DATASHEET)/mux_linearity $(SIGNOFF_JOBS) \
		> $(DATASHEET)/mux_linearity.log 2>&1; status=$$?; cat $(DATASHEET)/mux_linearity.log; exit $$status

# Runts on edge_out when sel changes at eight phases of the clock
sel-change: all
	@mkdir -p $(DATASHEET)
	signoff sim datasheet/datasheet.toml sel_change --corner tt,ss,ff \
		--out $(DATASHEET)/sel_change $(SIGNOFF_JOBS) \
		> $(DATASHEET)/sel_change.log 2>&1; status=$$?; cat $(DATASHEET)/sel_change.log; exit $$status

# Tree timing at codes 0, 21, 42 and 63, the tree alone
tree-timing: all
	@mkdir -p $(DATASHEET)
	signoff sim datasheet/datasheet.toml tree_timing --corner tt,ss,ff \
		--out $(DATASHEET)/tree_timing $(SIGNOFF_JOBS) \
		> $(DATASHEET)/tree_timing.log 2>&1; status=$$?; cat $(DATASHEET)/tree_timing.log; exit $$status

# Power in range B at 100 MHz
power-b: all
	@mkdir -p $(DATASHEET)
	signoff sim datasheet/datasheet.toml power --corner tt --at range_b=1 --at period=10n \
		--out $(DATASHEET)/power_b $(SIGNOFF_JOBS) \
		> $(DATASHEET)/power_b.log 2>&1; status=$$?; cat $(DATASHEET)/power_b.log; exit $$status

# Jitter of tap 63 estimated from .noise, which runs without KLU
jitter: all
	@mkdir -p $(DATASHEET)
	signoff sim datasheet/noise.toml noise_a --corner tt \
		--out $(DATASHEET)/jitter $(SIGNOFF_JOBS) \
		> $(DATASHEET)/jitter.log 2>&1; status=$$?; cat $(DATASHEET)/jitter.log; exit $$status

# Short-chain trials of the bias and the cell at every corner and supply end,
# scaled to the macro
short-chain:
	@mkdir -p $(BUILD)/short_chain
	tclsh scripts/short_chain.tcl run -out $(BUILD)/short_chain -jobs 8 \
		-base benches/short_chain_built.txt -macro benches/short_chain_macro.txt

# Datasheet plots from a finished sign-off run; needs gnuplot
PLOT_RUN ?= $(BUILD)/signoff/todtap/spec
plots:
	@test -n "$(PLOT_LABEL)" || { echo "plots: set PLOT_LABEL to the run the curves come from"; exit 1; }
	tclsh scripts/plots.tcl -label "$(PLOT_LABEL)" $(PLOT_RUN)

# Script and logic tests, then sign-off of every configuration
test: all test-scripts test-fsm test-cosim signoff

test-scripts:
	tclsh tests/all.tcl

signoff: all
	@mkdir -p $(BUILD)
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config (log in $(BUILD)/signoff.$$name.log)"; \
		( signoff run $$config > $(BUILD)/signoff.$$name.log 2>&1; \
			echo $$? > $(BUILD)/signoff.$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		echo; echo "== $$config"; \
		cat $(BUILD)/signoff.$$name.log; \
		test "$$(cat $(BUILD)/signoff.$$name.status)" = 0 || failed=1; \
	done; \
	exit $$failed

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
