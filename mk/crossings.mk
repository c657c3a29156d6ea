# ----------------------------------------------------------------------------
# crossings.mk   Block benches at the crossing corners
# ----------------------------------------------------------------------------

CROSSINGS_CONFIG  := char/crossings.toml
CROSSINGS_ROWS    := signoff/wakeband.limits.toml signoff/wakeband.toml $(CROSSINGS_CONFIG)
CROSSINGS_CORNERS := ss_cold_capwcs ff_hot_capbcs ff_hot_low_capwcs ss_cold_high sf_cold fs_hot
CROSSINGS_BENCHES := loop mode comparator ac startup osc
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
# whole run takes three cores. A corner whose signoff run exits non-zero or
# leaves no table counts as failed, and the target exits 1 after the summary.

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
	seconds=$$(( $$(date +%s) - start )); \
	tables=""; \
	for corner in $(CROSSINGS_CORNERS); do \
	    table=$(CROSSINGS_RUNS)/$$corner/spec/table.md; \
	    if [ -f $$table ]; then tables="$$tables $$table"; fi; \
	done; \
	( \
	    echo "| Corner | Row | Figure | Value | Limit | Status |"; \
	    echo "|---|---|---|---|---|---|"; \
	    failed=0; \
	    awk "$$CROSSINGS_TABLE" $(CROSSINGS_ROWS) $$tables || failed=1; \
	    echo; \
	    for corner in $(CROSSINGS_CORNERS); do \
	        code=$$(cat $(CROSSINGS_RUNS)/logs/$$corner.exit 2>/dev/null || echo none); \
	        if [ ! -f $(CROSSINGS_RUNS)/$$corner/spec/table.md ]; then \
	            echo "**FAIL** $$corner: no table, see $(CROSSINGS_RUNS)/logs/$$corner.log"; failed=1; \
	        elif [ "$$code" != 0 ]; then \
	            echo "**FAIL** $$corner: signoff sim exit $$code, see $(CROSSINGS_RUNS)/logs/$$corner.log"; failed=1; \
	        fi; \
	    done; \
	    echo "Wall time $$((seconds / 60)) min $$((seconds % 60)) s for $(words $(CROSSINGS_CORNERS)) corners."; \
	    if [ $$failed -eq 0 ]; then echo "Every row met at every crossing corner."; else echo "CROSSINGS FAIL"; fi; \
	    exit $$failed \
	) > $(CROSSINGS_RUNS)/summary.md; \
	status=$$?; \
	cat $(CROSSINGS_RUNS)/summary.md; \
	exit $$status
