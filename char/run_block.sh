#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_block.sh   run one block deck at one corner
# ----------------------------------------------------------------------------

set -euo pipefail

# Usage
#   char/run_block.sh DECK CORNER [mismatch [SEED]]
#   DECK     bias_tb, comparator_tb, dac_tb, mode_tb, dac_bit_mismatch or
#            bulk_device, the deck char/DECK.sp
#   CORNER   tt, ss_cold, ff_hot or ff_hot_low, or signoff
# SEED fixes ngspice's random seed for the mismatch draw, and the run goes
# to CORNER-mismatch-SEED; without it ngspice seeds from the clock.
# The run goes to build/char/DECK/CORNER, or under $CHAR_RUNS when it is set.
# As a signoff command bench, with CORNER signoff, the run goes to
# $SIGNOFF_DIR and takes its corner from $SIGNOFF_HEADER and the cell DECK
# less its _tb from $SIGNOFF_NETLIST.
usage="usage: char/run_block.sh DECK CORNER [mismatch [SEED]]"
deck=${1:?$usage}
corner=${2:?$usage}
variant=${3:-}
seed=${4:-}
case $seed in
    *[!0-9]*) echo "run_block.sh: seed must be a whole number" >&2; exit 2 ;;
esac
[ -z "$seed" ] || [ "$variant" = mismatch ] || { echo "run_block.sh: a seed needs mismatch" >&2; exit 2; }

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models

# Corner table
case $corner in
    tt)         mos=mos_tt; cap=cap_typ; res=res_typ; vsupply=0.70; temp=27 ;;
    ss_cold)    mos=mos_ss; cap=cap_bcs; res=res_wcs; vsupply=0.65; temp=0  ;;
    ff_hot)     mos=mos_ff; cap=cap_wcs; res=res_bcs; vsupply=0.75; temp=70 ;;
    ff_hot_low) mos=mos_ff; cap=cap_bcs; res=res_bcs; vsupply=0.65; temp=70 ;;
    signoff)    vsupply=${SIGNOFF_VDD:?}; temp=${SIGNOFF_TEMP:?} ;;
    *) echo "run_block.sh: unknown corner $corner" >&2; exit 2 ;;
esac

# Output root
runs=${CHAR_RUNS:-$root/build/char}
case $runs in
    /*) ;;
    *)  runs=$root/$runs ;;
esac
run=$runs/$deck/$corner

# The kit enables device mismatch through its *_mismatch library sections,
# which set the mismatch parameters and load the agauss model wrappers.
case $variant in
    "")       ;;
    mismatch)
        [ "$corner" != signoff ] || { echo "run_block.sh: no mismatch under signoff" >&2; exit 2; }
        mos=${mos}_mismatch; run=$run-mismatch${seed:+-$seed} ;;
    *) echo "run_block.sh: unknown variant $variant" >&2; exit 2 ;;
esac

# Run folder, with a link to the cells that the decks include. Under signoff
# the folder holds the header and netlist already and is kept, and the cell
# under test is linked to signoff's netlist in place of the checkout's.
if [ "$corner" = signoff ]; then
    run=${SIGNOFF_DIR:?}
    cell=${deck%_tb}
    [ -f "$root/cells/$cell.spice" ] || { echo "run_block.sh: no cell $cell for $deck" >&2; exit 2; }
    mkdir -p "$run/cells"
    for file in "$root"/cells/*.spice; do
        ln -sfn "$file" "$run/cells/$(basename "$file")"
    done
    ln -sfn "${SIGNOFF_NETLIST:?}" "$run/cells/$cell.spice"
else
    rm -rf "$run"
    mkdir -p "$run"
    ln -s "$root/cells" "$run/cells"
fi
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root/char/$deck.sp" "$run/"

# Corner header
if [ "$corner" = signoff ]; then
    {
        echo "* corner $SIGNOFF_CORNER from signoff"
        cat "${SIGNOFF_HEADER:?}"
        echo ".param vsupply = $vsupply"
        echo ".param tcelsius = $temp"
    } > "$run/corner.inc"
else
    cat > "$run/corner.inc" <<INC
* corner $corner $variant
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerCAP.lib $cap
.lib $models/cornerRES.lib $res
.param vsupply = $vsupply
.param tcelsius = $temp
.temp $temp
INC
    if [ -n "$seed" ]; then
        echo ".option seed = $seed" >> "$run/corner.inc"
    fi
fi

# Simulation
cd "$run"
status=0
ngspice -b "$deck.sp" > ngspice.log 2>&1 || status=$?

# A failed operating point falls back to a transient one without an error,
# so the log is searched for it as well as for the usual failures.
failures="transient op|timestep too small|no convergence|singular matrix|error"
if grep -vE "^(check|result)" ngspice.log | grep -qiE "$failures"; then
    grep -vE "^(check|result)" ngspice.log | grep -iE "$failures" | head -5 >&2
    status=1
fi
# signoff reads figures as bare "name = number" lines
if [ "$corner" = signoff ]; then
    grep -E "^(check|result)" ngspice.log | sed -E "s/^(check|result) +//" || true
else
    grep -E "^(check|result)" ngspice.log || true
fi
if [ "$status" -ne 0 ]; then
    echo "run_block.sh: $deck $corner failed, see $run/ngspice.log" >&2
fi
exit "$status"
