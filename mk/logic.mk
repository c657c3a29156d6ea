# ----------------------------------------------------------------------------
# logic.mk   Calibration logic: simulation, synthesis and tests
# ----------------------------------------------------------------------------

# Oscillator-to-filter frequency offset in percent, the middle of the osc
# bench's spread on the extracted DDTA, and that bench's design value through
# target.inc. The targets centre the residual DAC step (about 1/90
# at the typical code) on the filter, so the counts are taken at
# f_t = 2000 Hz * (1 + offset) * (1 + 1/180). A count of N periods reads the
# whole or the next whole number of clk cycles with equal chance, so a bit
# flips where the exact count is TARGET + 1/2, and the target is rounded
# from N * 32768 / f_t - 1/2.
OSC_OFFSET_PCT ?= -3.15

cal_count = $(shell awk -v offset='$(OSC_OFFSET_PCT)' -v periods=$(1) 'BEGIN { \
    if (offset !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)$$/) exit 1; \
    f = 2000 * (1 + offset / 100) * (1 + 1 / 180); \
    printf "%d", int(periods * 32768 / f - 0.5 + 0.5) }')

CAL_TARGET      := $(call cal_count,8)
CAL_TARGET_FINE := $(call cal_count,16)
ifeq ($(CAL_TARGET),)
    $(error OSC_OFFSET_PCT = '$(OSC_OFFSET_PCT)' is not a number of percent)
endif

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
TCLSH    ?= tclsh

LOGIC_BUILD := $(BUILD)/logic
LOGIC_TESTS := $(BUILD)/logic-tests
LOGIC_RTL   := rtl/wakeband_cal.sv
LOGIC_TB    := tests/logic/wakeband_cal_tb.sv tests/logic/osc_model.sv \
               tests/logic/wakeband_cases.svh

STDCELL         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_VERILOG := -l $(STDCELL)/verilog/sg13g2_stdcell.v -l $(STDCELL)/verilog/sg13g2_udp.v
STDCELL_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE   := $(STDCELL)/spice/sg13g2_stdcell.spice

LOGIC_CASES := search_typical search_17pct_slow search_17pct_fast \
               search_20pct_slow search_20pct_fast search_below_range \
               search_above_range threshold_coarse_kept threshold_coarse_cleared \
               threshold_fine_kept threshold_fine_cleared recalibrate \
               wake_phases calibrate_during_search calibrate_high_at_enable \
               calibrate_low_at_enable clock_stuck_low clock_stuck_high \
               clock_stops dead_oscillator enable_low enable_low_at_start
LOGIC_CORNERS := tt ss_cold ff_hot ff_hot_low

# Transitions of every logic net but clk, over 2 ms after ready
QUIET_SPAN := 2e-3

# The kit's cell models carry specify blocks that Icarus only half reads.
# Its "sorry" lines about ifnone paths are kept out of the output.
LOGIC_IVERILOG = $(IVERILOG) -g2012 $(STDCELL_VERILOG)
LOGIC_TARGETS  = TARGET=$(CAL_TARGET) TARGET_FINE=$(CAL_TARGET_FINE)

.PHONY: logic test-logic logic-corners FORCE

logic: $(LOGIC_BUILD)/wakeband_cal.vvp $(LOGIC_BUILD)/cosim_path.inc \
       $(LOGIC_BUILD)/wakeband_cal.spice $(LOGIC_BUILD)/wakeband_cal_ready.ic

test: test-logic

# ----------------------------------------------------------------------------
# Target counts
# ----------------------------------------------------------------------------

# Rewritten only when the targets change, so that every product follows them.
$(LOGIC_BUILD)/target.inc: FORCE
	@mkdir -p $(@D)
	@printf '%s\n' "* OSC_OFFSET_PCT = $(OSC_OFFSET_PCT)" \
	    ".csparam offset_design_pct = $(OSC_OFFSET_PCT)" \
	    ".param cal_target      = $(CAL_TARGET)" \
	    ".param cal_target_fine = $(CAL_TARGET_FINE)" > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# ----------------------------------------------------------------------------
# Co-simulation
# ----------------------------------------------------------------------------

# The d_cosim shim reports a SPICE step backed up by more than one tick as a
# time reversal, and ngspice backs up by tens of picoseconds at output events.
# The kit's cell models set 10 ps, so the object is built from copies of them
# at 1 ns, made here in the build folder.
$(LOGIC_BUILD)/cosim_cells/%.v: $(STDCELL)/verilog/%.v
	@mkdir -p $(@D)
	sed 's|^`timescale .*|`timescale 1ns/1ns|' $< > $@

$(LOGIC_BUILD)/wakeband_cal.vvp: $(LOGIC_RTL) $(LOGIC_BUILD)/target.inc \
        $(LOGIC_BUILD)/cosim_cells/sg13g2_stdcell.v $(LOGIC_BUILD)/cosim_cells/sg13g2_udp.v
	@rm -f $@
	$(IVERILOG) -g2012 -l $(LOGIC_BUILD)/cosim_cells/sg13g2_stdcell.v \
	    -l $(LOGIC_BUILD)/cosim_cells/sg13g2_udp.v -s wakeband_cal \
	    $(addprefix -P wakeband_cal.,$(LOGIC_TARGETS)) \
	    -o $@ $(LOGIC_RTL) > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true

# ngspice lowercases the model line, so a checkout under a path with capitals
# would not find the object. The line names a link in a lowercase folder of
# /tmp, keyed by the checkout's path.
COSIM_LINK = /tmp/wakeband-cosim-$(shell echo '$(abspath $(LOGIC_BUILD))' | md5sum | cut -c1-12)/wakeband_cal.vvp

$(LOGIC_BUILD)/cosim_path.inc: $(LOGIC_BUILD)/wakeband_cal.vvp
	mkdir -p $(dir $(COSIM_LINK))
	ln -sfn $(abspath $<) $(COSIM_LINK)
	echo '.model wakeband_cal_vvp d_cosim simulation="ivlng" sim_args=["$(COSIM_LINK)"]' > $@

# ----------------------------------------------------------------------------
# Synthesis and cell netlist
# ----------------------------------------------------------------------------

$(LOGIC_BUILD)/wakeband_cal.json: $(LOGIC_RTL) rtl/wakeband_cal_synth.tcl $(LOGIC_BUILD)/target.inc
	cd $(LOGIC_BUILD) && CAL_TARGET=$(CAL_TARGET) CAL_TARGET_FINE=$(CAL_TARGET_FINE) \
	    LIBERTY=$(STDCELL_LIBERTY) $(YOSYS) -q -l yosys.log -c $(CURDIR)/rtl/wakeband_cal_synth.tcl
	@grep -E "cells$$|Chip area" $(LOGIC_BUILD)/wakeband_cal.stat

# The power bench and the kit-cell smoke decks start the cell netlist as
# instance xcal in this state: code held, ready high, clock gate shut.
LOGIC_READY := state=7 found=1 ready=1 code=26 rst_sync=1 srst_n=1

$(LOGIC_BUILD)/wakeband_cal.spice $(LOGIC_BUILD)/wakeband_cal_ready.ic &: \
        $(LOGIC_BUILD)/wakeband_cal.json tools/yosys_to_spice.tcl
	$(TCLSH) tools/yosys_to_spice.tcl $< wakeband_cal $(STDCELL_SPICE) \
	    $(LOGIC_BUILD)/wakeband_cal.spice \
	    -preload xcal $(LOGIC_BUILD)/wakeband_cal_ready.ic $(LOGIC_READY)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

$(LOGIC_TESTS)/wakeband_cal_tb.vvp: $(LOGIC_RTL) $(LOGIC_TB) $(LOGIC_BUILD)/target.inc
	@mkdir -p $(@D)
	@rm -f $@
	$(LOGIC_IVERILOG) -I tests/logic -s wakeband_cal_tb $(addprefix -P wakeband_cal_tb.,$(LOGIC_TARGETS)) \
	    -o $@ $(LOGIC_RTL) tests/logic/wakeband_cal_tb.sv tests/logic/osc_model.sv \
	    > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true

# The same testbench around the synthesised netlist, with the kit's cell models
$(LOGIC_TESTS)/wakeband_cal_gates_tb.vvp: $(LOGIC_BUILD)/wakeband_cal.json $(LOGIC_TB)
	@mkdir -p $(@D)
	@rm -f $@
	$(LOGIC_IVERILOG) -I tests/logic -DGATES -s wakeband_cal_tb $(addprefix -P wakeband_cal_tb.,$(LOGIC_TARGETS)) \
	    -o $@ $(LOGIC_BUILD)/wakeband_cal.v tests/logic/wakeband_cal_tb.sv \
	    tests/logic/osc_model.sv > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true

# Every case runs on its own, on the RTL and on the gates, and the target
# fails at the end if any did. The quiet run dumps every net of the logic,
# down into the kit's cell models, from just after ready, and
# tcl/transitions.tcl counts their transitions. On the gates every wire of
# the netlist must be in the dump.
test-logic: $(LOGIC_TESTS)/wakeband_cal_tb.vvp $(LOGIC_TESTS)/wakeband_cal_gates_tb.vvp logic
	@status=0; \
	for view in rtl gates; do \
	    if [ $$view = rtl ]; then image=$(LOGIC_TESTS)/wakeband_cal_tb.vvp; netlist=; \
	    else image=$(LOGIC_TESTS)/wakeband_cal_gates_tb.vvp; \
	        netlist="--netlist $(LOGIC_BUILD)/wakeband_cal.v"; fi; \
	    for name in $(LOGIC_CASES); do \
	        log=$(LOGIC_TESTS)/$$view-$$name.log; \
	        $(VVP) -n $$image +case=$$name > $$log 2>&1; \
	        echo "$$view: $$(grep -E "^(PASS|FAIL)" $$log || echo "FAIL $$name (no verdict)")"; \
	        grep -q "^PASS $$name" $$log || status=1; \
	    done; \
	    log=$(LOGIC_TESTS)/$$view-quiet_after_ready.log; \
	    vcd=$(LOGIC_TESTS)/$$view-quiet_after_ready.vcd; \
	    rm -f $$vcd; \
	    $(VVP) -n $$image +case=quiet_after_ready +vcd=$$vcd +span=$(QUIET_SPAN) > $$log 2>&1; \
	    echo "$$view: $$(grep -E "^(PASS|FAIL)" $$log || echo "FAIL quiet_after_ready (no verdict)")"; \
	    grep -q "^PASS quiet_after_ready" $$log || status=1; \
	    $(TCLSH) tcl/transitions.tcl --vcd $$vcd --scope wakeband_cal_tb.dut \
	        --levels all --clock clk --span $(QUIET_SPAN) $$netlist > $$log.count 2>&1 || status=1; \
	    sed "s/^/$$view: /" $$log.count | grep -E ": (result|check|toggled|transitions.tcl)"; \
	done; \
	for deck in cosim_smoke gate_smoke; do \
	    echo "== $$deck tt"; \
	    tests/logic/run_deck.sh $$deck tt || status=1; \
	done; \
	exit $$status

# The cell netlist at every corner, outside CI. gate_sequence also runs the
# kit cells through calibrate, enable low and the entry sequence.
logic-corners: logic
	@status=0; \
	for deck in gate_smoke gate_sequence; do \
	    for corner in $(LOGIC_CORNERS); do \
	        echo "== $$deck $$corner"; \
	        tests/logic/run_deck.sh $$deck $$corner || status=1; \
	    done; \
	done; \
	exit $$status
