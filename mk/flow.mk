# ----------------------------------------------------------------------------
# flow.mk   Calibration logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

TCLSH ?= tclsh

.PHONY: flow

# Routes the logic under build/flow and prints its slack and violations
flow:
	$(TCLSH) flow/run_flow.tcl
