#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_deck.sh   Run one logic smoke deck at one corner
# ----------------------------------------------------------------------------

set -euo pipefail

usage="usage: tests/logic/run_deck.sh DECK CORNER"
deck=${1:?$usage}
corner=${2:?$usage}

root=$(cd "$(dirname "$0")/../.." && pwd)
export ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
logic=$root/build/logic

# Corner table
case $corner in
    tt)         mos=mos_tt; vsupply=0.70; temp=27 ;;
    ss_cold)    mos=mos_ss; vsupply=0.65; temp=0  ;;
    ff_hot)     mos=mos_ff; vsupply=0.75; temp=70 ;;
    ff_hot_low) mos=mos_ff; vsupply=0.65; temp=70 ;;
    *) echo "run_deck.sh: unknown corner $corner" >&2; exit 2 ;;
esac

for file in "$logic/target.inc" "$logic/cosim_path.inc" "$logic/wakeband_cal.spice" \
            "$logic/wakeband_cal_ready.ic" "$root/benches/logic_cosim.spice"; do
    if [ ! -f "$file" ]; then
        echo "run_deck.sh: $file is missing, run make logic" >&2
        exit 2
    fi
done

# Run folder
run=$root/build/logic-tests/$deck/$corner
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root/tests/logic/$deck.sp" "$run/"
cat > "$run/corner.inc" <<INC
* corner $corner
.lib $models/cornerMOSlv.lib $mos
.param vsupply = $vsupply
.param vdd = $vsupply
.param tcelsius = $temp
.temp $temp
INC

# The co-simulation and the cell netlist both define wakeband_cal, so a deck
# includes cosim.inc or cells.inc after logic.inc. The co-simulation is
# included by its absolute path on purpose, so that every run also checks
# that its own relative include resolves from elsewhere.
cat > "$run/logic.inc" <<INC
.include $logic/target.inc
.include $PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
INC
echo ".include $root/benches/logic_cosim.spice" > "$run/cosim.inc"
echo ".include $logic/wakeband_cal.spice" > "$run/cells.inc"

# Simulation
cd "$run"
status=0
ngspice -b "$deck.sp" > ngspice.log 2>&1 || status=$?

# A failed measure or operating point does not stop ngspice, so the log is
# searched for them, and every check line must pass.
failures="transient op|timestep too small|no convergence|singular matrix|error"
if grep -vE "^(check|result)" ngspice.log | grep -qiE "$failures"; then
    grep -vE "^(check|result)" ngspice.log | grep -iE "$failures" | head -5 >&2
    status=1
fi
grep -E "^(check|result)" ngspice.log || true
if ! grep -qE "^check" ngspice.log || grep -E "^check" ngspice.log | grep -qv "pass$"; then
    status=1
fi
if [ "$status" -ne 0 ]; then
    echo "run_deck.sh: $deck $corner failed, see $run/ngspice.log" >&2
fi
exit "$status"
