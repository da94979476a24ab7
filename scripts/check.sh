#!/usr/bin/env bash
# The test command: unit tests, a fresh characterisation, sign-off and the own gates.
set -u -o pipefail
cd "$(dirname "$0")/.."

BIN=.venv/bin
CORNER=tt_025C_1v80
CELLS="sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_inputiso0n_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2
       sky130_fd_sc_hd__lpflow_clkinvkapwr_8 sky130_fd_sc_hd__lpflow_inputisolatch_1"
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

# the reduced pi of one stage against its full net, driven by the same cell in ngspice
pi_check() {
    "$BIN/basalt-arrival" wire --spef tests/cases/stages/stages.spef --net met1_1000_inv8 --model two-pole \
        --json build/stages/wire_pi.json &&
        "$BIN/python" -m basalt_arrival.reference.stage --pi-check build/stages/wire_pi.json
}

# the stage and receiver tests render decks from the extracted netlists
step extract         signoff extract signoff/basalt.toml $CELLS
step pytest          "$BIN/pytest"
step characterise    "$BIN/basalt-arrival" characterise --corner $CORNER --cells $CELLS
step mapping         "$BIN/python" -m basalt_arrival.reference.mapping --liberty build/lib/basalt_lpflow__$CORNER.lib
step signoff         signoff run signoff/basalt.toml
step unseen-gate     "$BIN/basalt-arrival" unseen-gate --library build/lib/basalt_lpflow__$CORNER.lib \
                         --points tests/cases/unseen/$CORNER.json --results build/characterise/$CORNER/unseen.json \
                         --constraint-points tests/cases/unseen/constraints_$CORNER.json \
                         --constraint-results build/characterise/$CORNER/constraint_unseen.json
step constraints     "$BIN/basalt-arrival" constraint-check --summary build/characterise/$CORNER/summary.json
step capacitance     "$BIN/basalt-arrival" capacitance-check --summary build/characterise/$CORNER/summary.json
step power           "$BIN/basalt-arrival" power-check --summary build/characterise/$CORNER/summary.json
step max-capacitance "$BIN/basalt-arrival" max-capacitance-check --library build/lib/basalt_lpflow__$CORNER.lib
step stages          "$BIN/python" -m basalt_arrival.reference.stage --jobs "$(nproc)"
step stage-timing    "$BIN/basalt-arrival" time --liberty build/lib/basalt_lpflow__$CORNER.lib \
                         --verilog tests/cases/stages/stages.v --top stages --sdc tests/cases/stages/stages.sdc \
                         --spef tests/cases/stages/stages.spef --wire-model two-pole --json build/stages/timing.json
step stage-gate      "$BIN/basalt-arrival" stage-gate --timing build/stages/timing.json
step pi-check        pi_check
step random-trees    "$BIN/python" scripts/random_trees.py
step pending         "$BIN/basalt-arrival" pending-check signoff/pending

echo "=== wall time"
printf '%s\n' "${timings[@]}"
echo "total                  $SECONDS s"
if ((${#failed[@]})); then
    echo "failed: ${failed[*]}"
    exit 1
fi
echo "all steps passed"
