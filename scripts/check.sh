#!/usr/bin/env bash
# The test command: unit tests, a fresh characterisation, sign-off and the own gates.
set -u -o pipefail
cd "$(dirname "$0")/.."

BIN=.venv/bin
CORNER=tt_025C_1v80
CELLS="sky130_fd_sc_hd__lpflow_clkinvkapwr_8 sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
failed=()
timings=()

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    if "$@"; then
        timings+=("$(printf '%-22s %5d s  pass' "$name" $((SECONDS - start)))")
    else
        timings+=("$(printf '%-22s %5d s  FAIL' "$name" $((SECONDS - start)))")
        failed+=("$name")
    fi
}

step pytest          "$BIN/pytest"
step extract         signoff extract signoff/basalt.toml $CELLS
step characterise    "$BIN/basalt-arrival" characterise --corner $CORNER --cells $CELLS
step signoff         signoff run signoff/basalt.toml
step unseen-gate     "$BIN/basalt-arrival" unseen-gate --library build/lib/basalt_lpflow__$CORNER.lib \
                         --points tests/cases/unseen/$CORNER.json --results build/characterise/$CORNER/unseen.json
step capacitance     "$BIN/basalt-arrival" capacitance-check --summary build/characterise/$CORNER/summary.json
step max-capacitance "$BIN/basalt-arrival" max-capacitance-check --library build/lib/basalt_lpflow__$CORNER.lib
step pending         "$BIN/basalt-arrival" pending-check signoff/pending

echo "=== wall time"
printf '%s\n' "${timings[@]}"
echo "total                  $SECONDS s"
if ((${#failed[@]})); then
    echo "failed: ${failed[*]}"
    exit 1
fi
echo "all steps passed"
