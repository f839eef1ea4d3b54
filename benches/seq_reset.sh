#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/seq_reset}")
mkdir -p "$run"

# COMPILE
if ! iverilog -g2012 -o "$run/seq_reset.vvp" "$root/rtl/fgtrim_seq.sv" "$root/benches/seq_reset.sv" \
        > "$run/compile.log" 2>&1; then
    cat "$run/compile.log" >&2
    echo "seq_reset: compilation failed" >&2
    exit 1
fi

# RUN
(cd "$run" && vvp -n seq_reset.vvp) > "$run/seq_reset.log" 2>&1
status=$?
grep '^unknown ' "$run/seq_reset.log" >&2
if [[ $status -ne 0 ]]; then
    tail -20 "$run/seq_reset.log" >&2
    echo "seq_reset: vvp exited with $status, log in $run/seq_reset.log" >&2
    exit 1
fi

# FIGURE
unknown=$(tail -1 "$run/seq_reset.log" | sed -n 's/^unknown_outputs = \(.*\)$/\1/p')
if ! [[ $unknown =~ ^[0-9]+$ ]]; then
    echo "seq_reset: no unknown_outputs figure at the end of $run/seq_reset.log" >&2
    exit 1
fi
echo "unknown_outputs = $unknown"
