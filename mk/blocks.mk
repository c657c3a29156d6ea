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
# at a time. The summary gives each seed's trip points about the reference
# and its edge counts, then the spread, and the target fails if a run failed
# or an edge count is not that of its input.
comparator-mismatch:
	@mkdir -p $(CHAR_RUNS); \
	status=0; \
	printf '%s\n' $(COMPARATOR_SEEDS) | xargs -P 3 -I SEED sh -c '\
	    char/run_block.sh comparator_tb $(COMPARATOR_CORNER) mismatch SEED \
	        > $(CHAR_RUNS)/comparator_mismatch_SEED.log 2>&1 || echo "== seed SEED failed"' \
	    | grep . && status=1; \
	for seed in $(COMPARATOR_SEEDS); do \
	    printf '%s ' $$seed; \
	    awk '/^result (hys_up|hys_down|edges_up_300mv|edges_down_300mv|edges_up_drift|edges_down_drift) =/ \
	        { printf "%s %s ", $$2, $$4 }' $(CHAR_RUNS)/comparator_mismatch_$$seed.log; \
	    echo; \
	done | awk ' \
	    { for (i = 2; i < NF; i += 2) value[$$i] = $$(i + 1); \
	      up = 1000 * value["hys_up"]; down = 1000 * value["hys_down"]; \
	      edges = (value["edges_up_300mv"] == 2 && value["edges_down_300mv"] == 2 \
	          && value["edges_up_drift"] == 20 && value["edges_down_drift"] == 20); \
	      if (!("hys_up" in value) || !("hys_down" in value) || !edges) bad++; \
	      printf "seed %s: trip %+.2f mV / %+.2f mV, edges %s/%s at 300 mV, %s/%s on the drift\n", \
	          $$1, up, down, value["edges_up_300mv"], value["edges_down_300mv"], \
	          value["edges_up_drift"], value["edges_down_drift"]; \
	      centre = (up + down) / 2; sum += centre; squares += centre * centre; n++; \
	      if (n == 1 || up > most) most = up; if (n == 1 || down < least) least = down; \
	      delete value } \
	    END { mean = sum / n; printf "%d seeds at $(COMPARATOR_CORNER): offset mean %.2f mV, sigma %.2f mV, trips from %+.2f mV to %+.2f mV, %d with a failed run or a wrong edge count\n", \
	          n, mean, sqrt(squares / n - mean * mean), least, most, bad + 0; exit bad > 0 }' \
	    | tee $(CHAR_RUNS)/comparator_mismatch.txt; \
	tail -1 $(CHAR_RUNS)/comparator_mismatch.txt | grep -q ', 0 with a failed' || status=1; \
	exit $$status
