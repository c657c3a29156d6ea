# ----------------------------------------------------------------------------
# logic_bench.mk   Logic bench and reset test around the model
# ----------------------------------------------------------------------------

LOGIC_BENCH_PARAMS ?= tests/cases/model_tt.params
LOGIC_BENCH_OUT    ?= $(BUILD)/logic-bench

.PHONY: logic-bench

# The image is compiled into the run folder on every run, so that a
# changed RTL or model is never judged by an older build.
logic-bench: $(LOGIC_BUILD)/target.inc
	$(TCLSH) tcl/logic_bench.tcl --params $(LOGIC_BENCH_PARAMS) \
	    --targets $(LOGIC_BUILD)/target.inc --out $(LOGIC_BENCH_OUT)
