#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# the routed netlist with the kit's cell models can stand in for the RTL
if [ $# -ge 2 ]; then
    cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    sequencer=("$2" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
else
    sequencer=("$root/rtl/sequencer.sv")
fi

case ${1:-} in
    tb)
        top=sequencer_tb
        figure=failures
        sources=("$root/bench/sequencer_tb.sv" "$root/model/ramp_model.sv" "${sequencer[@]}")
        # the model's parameters from block runs through signoff's header and netlist, unless given
        params=${MODEL_PARAMS:-$work/params.txt}
        if [ -z "${MODEL_PARAMS:-}" ]; then
            [ -n "${SIGNOFF_HEADER:-}" ] || { echo "run through signoff, or set MODEL_PARAMS to a file that python3 -m model params wrote" >&2; exit 1; }
            (cd "$root" && python3 -m model params "$params") >&2
        fi
        plusargs=("+params=$params")
        ;;
    reset)
        top=sequencer_reset
        figure=unknown_outputs
        sources=("$root/bench/sequencer_reset.sv" "${sequencer[@]}")
        plusargs=()
        ;;
    *)
        echo "usage: bench/logic.sh tb|reset [NETLIST]" >&2
        exit 2
        ;;
esac

if ! iverilog -g2012 -o "$work/$top.vvp" -s "$top" "${sources[@]}" > "$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log" >&2
    echo "$top did not compile" >&2
    exit 1
fi

if ! (cd "$work" && vvp -n "$top.vvp" "${plusargs[@]}") > "$work/$top.log" 2>&1; then
    tail -n 20 "$work/$top.log" >&2
    echo "$top stopped before its end" >&2
    exit 1
fi

# exactly one figure line, or the bench did not finish as written
lines=$(grep -cE "^$figure = [0-9]+$" "$work/$top.log" || true)
if [ "$lines" != 1 ]; then
    tail -n 20 "$work/$top.log" >&2
    echo "$top printed $lines lines of $figure" >&2
    exit 1
fi
grep -vE "^$figure = " "$work/$top.log" >&2 || true
grep -E "^$figure = " "$work/$top.log"
