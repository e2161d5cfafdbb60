#!/usr/bin/env bash
# ------------------------------------------------------------------------
# seq_bench.sh   sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_bench}

# ---------------------------------------------------------------- tools
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "seq_bench: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$work"
log=$work/seq_bench.log

# ---------------------------------------------------------------- compile
iverilog -g2012 -s seq_bench -o "$work/seq_bench.vvp" \
    "$root/rtl/sequencer.sv" "$root/model/shipeak.sv" \
    "$root/bench/sipm.sv" "$root/bench/seq_bench.sv"

# ---------------------------------------------------------------- run
mapfile -t plusargs < <(grep -v -e '^[[:space:]]*#' -e '^[[:space:]]*$' "$root/bench/seq_bench.args")

status=0
vvp -n "$work/seq_bench.vvp" "${plusargs[@]}" > "$log" 2>&1 || status=$?
cat "$log" >&2
if [ "$status" -ne 0 ]; then
    echo "seq_bench: vvp exited with $status" >&2
    exit 1
fi

# ---------------------------------------------------------------- figures
# Only the last lines of a finished run count. A run cut short by the
# watchdog prints neither failures nor reset_unknowns.
for name in failures reset_unknowns checks; do
    value=$(sed -n "s/^$name = \(.*\)$/\1/p" "$log" | tail -n 1)
    if ! [[ $value =~ ^[0-9]+$ ]]; then
        echo "seq_bench: no $name figure in $log" >&2
        exit 1
    fi
    echo "$name = $value"
done
