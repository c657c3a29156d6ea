# ----------------------------------------------------------------------------
# crossings.mk   Block benches at the crossing corners
# ----------------------------------------------------------------------------

CROSSINGS_CONFIG  := char/crossings.toml
CROSSINGS_ROWS    := signoff/wakeband.limits.toml signoff/wakeband.toml $(CROSSINGS_CONFIG)
CROSSINGS_CORNERS := ss_cold_capwcs ff_hot_capbcs ff_hot_low_capwcs ss_hot_low_wcs ss_cold_high sf_cold fs_hot
CROSSINGS_BENCHES := loop mode comparator ac startup osc
# Whole searches: the channel at the slow, hot, low-supply crossing, and at
# ss_cold with the mismatch samples of its rows. Each entry is a run folder
# name, a corner and the number of samples, or rows for those of the rows.
CROSSINGS_CHANNEL := channel_ss_hot_low_wcs:ss_hot_low_wcs:0 channel_ss_cold_mismatch:ss_cold:rows
CROSSINGS_RUNS    := $(BUILD)/crossings
CROSSINGS_JOBS    := 3

.PHONY: crossings

# ----------------------------------------------------------------------------
# Summary table
# ----------------------------------------------------------------------------
# signoff's table names a row by its about text, so the row names and
# figures are read back from the configuration's [[spec]] entries.

define crossings_table
function text(line) {
    sub(/^[^=]*= *"/, "", line)
    sub(/" *$/, "", line)
    return line
}
function keep() {
    if (key != "") {
        row[key] = key
        if (about != "")
            row[about] = key
        figure[key] = measure
    }
    key = about = measure = ""
}
FILENAME ~ /\.toml$/ {
    if (/^\[/) {
        keep()
        spec = ($0 == "[[spec]]")
    } else if (spec && /^name *=/) {
        key = text($0)
    } else if (spec && /^figure *=/) {
        measure = text($0)
    } else if (spec && /^about *=/) {
        about = text($0)
    }
    next
}
FNR == 1 {
    keep()
    corner = FILENAME
    sub(/\/spec\/table\.md$/, "", corner)
    sub(/.*\//, "", corner)
}
FNR <= 2 { next }
{
    count = split($0, cell, "|")
    for (i = 1; i <= count; i++)
        gsub(/^ +| +$/, "", cell[i])
    name = (cell[2] in row) ? row[cell[2]] : cell[2]
    value = (cell[4] == "") ? "none" : cell[4] (cell[5] == "" ? "" : " " cell[5])
    status = cell[9]
    if (status ~ /^(missed|not measured)/) {
        failures++
        status = "**FAIL** " status
    }
    printf "| %s | %s | %s | %s | %s | %s |\n", corner, name, figure[name], value, cell[3], status
}
END { exit failures > 0 }
endef

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Three corners run at a time, each on one core in its own folder, so the
# whole run takes three cores. The channel runs follow, the mismatch one on
# three cores. A run whose signoff exits non-zero or leaves no table counts
# as failed, and the target exits 1 after the summary.

crossings: export CROSSINGS_TABLE := $(value crossings_table)
crossings: logic layout
	@rm -rf $(CROSSINGS_RUNS)
	@mkdir -p $(CROSSINGS_RUNS)/logs
	@start=$$(date +%s); \
	printf '%s\n' $(CROSSINGS_CORNERS) | xargs -P $(CROSSINGS_JOBS) -I CORNER sh -c '\
	    signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner CORNER --samples 0 -j 1 \
	        --out $(CROSSINGS_RUNS)/CORNER > $(CROSSINGS_RUNS)/logs/CORNER.log 2>&1; \
	    code=$$?; echo $$code > $(CROSSINGS_RUNS)/logs/CORNER.exit; \
	    echo "== CORNER: signoff sim exit $$code"'; \
	for entry in $(CROSSINGS_CHANNEL); do \
	    run=$${entry%%:*}; rest=$${entry#*:}; corner=$${rest%%:*}; samples=$${rest#*:}; \
	    if [ "$$samples" = rows ]; then option=""; else option="--samples $$samples"; fi; \
	    signoff sim $(CROSSINGS_CONFIG) channel --corner $$corner $$option -j $(CROSSINGS_JOBS) \
	        --out $(CROSSINGS_RUNS)/$$run > $(CROSSINGS_RUNS)/logs/$$run.log 2>&1; \
	    code=$$?; echo $$code > $(CROSSINGS_RUNS)/logs/$$run.exit; \
	    echo "== $$run: signoff sim exit $$code"; \
	done; \
	seconds=$$(( $$(date +%s) - start )); \
	runs="$(CROSSINGS_CORNERS) $(foreach entry,$(CROSSINGS_CHANNEL),$(firstword $(subst :, ,$(entry))))"; \
	tables=""; \
	for corner in $$runs; do \
	    table=$(CROSSINGS_RUNS)/$$corner/spec/table.md; \
	    if [ -f $$table ]; then tables="$$tables $$table"; fi; \
	done; \
	( \
	    echo "| Corner | Row | Figure | Value | Limit | Status |"; \
	    echo "|---|---|---|---|---|---|"; \
	    failed=0; \
	    awk "$$CROSSINGS_TABLE" $(CROSSINGS_ROWS) $$tables || failed=1; \
	    echo; \
	    for corner in $$runs; do \
	        code=$$(cat $(CROSSINGS_RUNS)/logs/$$corner.exit 2>/dev/null || echo none); \
	        if [ ! -f $(CROSSINGS_RUNS)/$$corner/spec/table.md ]; then \
	            echo "**FAIL** $$corner: no table, see $(CROSSINGS_RUNS)/logs/$$corner.log"; failed=1; \
	        elif [ "$$code" != 0 ]; then \
	            echo "**FAIL** $$corner: signoff sim exit $$code, see $(CROSSINGS_RUNS)/logs/$$corner.log"; failed=1; \
	        fi; \
	    done; \
	    echo "Wall time $$((seconds / 60)) min $$((seconds % 60)) s for $(words $(CROSSINGS_CORNERS)) corners and $(words $(CROSSINGS_CHANNEL)) channel runs."; \
	    if [ $$failed -eq 0 ]; then echo "Every row met at every crossing corner."; else echo "CROSSINGS FAIL"; fi; \
	    exit $$failed \
	) > $(CROSSINGS_RUNS)/summary.md; \
	status=$$?; \
	cat $(CROSSINGS_RUNS)/summary.md; \
	exit $$status
