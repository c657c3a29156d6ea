# ----------------------------------------------------------------------------
# blocks.mk   Block and device characterisation decks
# ----------------------------------------------------------------------------

TCLSH          ?= tclsh
BLOCKS_DECKS   := bias_tb comparator_tb dac_tb
BLOCKS_CORNERS := tt ss_cold ff_hot_low
BULK_CORNERS   := tt ss_cold ff_hot ff_hot_low

# Runs go to $(CHAR_RUNS)/DECK/CORNER
export CHAR_RUNS ?= $(BUILD)/char

COMPARATOR_SEEDS  := $(shell seq 1 24)
COMPARATOR_CORNER := ss_cold

.PHONY: blocks dac-mismatch bulk-device comparator-mismatch

# A failed run does not stop the others, and the target fails at the end if
# any did.
blocks:
	@status=0; \
	for deck in $(BLOCKS_DECKS); do \
	    for corner in $(BLOCKS_CORNERS); do \
	        echo "== $$deck $$corner"; \
	        char/run_block.sh $$deck $$corner || status=1; \
	    done; \
	done; \
	exit $$status

# Bit 3 under mismatch, one device against eight units, at tt
dac-mismatch:
	$(TCLSH) char/dac_bit_mismatch.tcl
	char/run_block.sh dac_bit_mismatch tt mismatch

# Bulk drive of one lv and one hv pfet
bulk-device:
	@status=0; \
	for corner in $(BULK_CORNERS); do \
	    echo "== bulk_device $$corner"; \
	    char/run_block.sh bulk_device $$corner || status=1; \
	done; \
	exit $$status

# The comparator bench under the kit's mismatch with fixed seeds, three runs
# at a time. tcl/comparator_mismatch.tcl gives each seed's trip points about
# the reference and its edge counts, then the spread, and the target fails
# if a run failed, a log can't be read or an edge count is not that of its
# input.
comparator-mismatch:
	@mkdir -p $(CHAR_RUNS); \
	status=0; \
	printf '%s\n' $(COMPARATOR_SEEDS) | xargs -P 3 -I SEED sh -c '\
	    char/run_block.sh comparator_tb $(COMPARATOR_CORNER) mismatch SEED \
	        > $(CHAR_RUNS)/comparator_mismatch_SEED.log 2>&1 || echo "== seed SEED failed"' \
	    | grep . && status=1; \
	$(TCLSH) tcl/comparator_mismatch.tcl --corner $(COMPARATOR_CORNER) \
	    $(foreach seed,$(COMPARATOR_SEEDS),$(CHAR_RUNS)/comparator_mismatch_$(seed).log) \
	    > $(CHAR_RUNS)/comparator_mismatch.txt || status=1; \
	cat $(CHAR_RUNS)/comparator_mismatch.txt; \
	exit $$status
