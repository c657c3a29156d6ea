# ----------------------------------------------------------------------------
# datasheet_plots.mk   Datasheet curves from a sign-off run
# ----------------------------------------------------------------------------

TCLSH   ?= tclsh
GNUPLOT ?= gnuplot

# A run folder holds spec/BENCH/CORNER. Each bench may come from its own.
DATASHEET_RUN     ?= $(BUILD)/signoff/wakeband
DATASHEET_AC      ?= $(DATASHEET_RUN)
DATASHEET_NOISE   ?= $(DATASHEET_RUN)
DATASHEET_OSC     ?= $(DATASHEET_RUN)
DATASHEET_DR      ?= $(DATASHEET_RUN)
DATASHEET_CHANNEL ?= $(DATASHEET_RUN)
DATASHEET_WORK    := $(BUILD)/datasheet_plots

.PHONY: datasheet-plots

datasheet-plots:
	$(TCLSH) tools/datasheet_plots.tcl --run $(DATASHEET_RUN) \
	    --ac $(DATASHEET_AC) --noise $(DATASHEET_NOISE) --osc $(DATASHEET_OSC) \
	    --dr $(DATASHEET_DR) --channel $(DATASHEET_CHANNEL) \
	    --doc doc --work $(DATASHEET_WORK) --gnuplot $(GNUPLOT)
