#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/seq_bench}")
mkdir -p "$run"

# COMPILE
if ! iverilog -g2012 -o "$run/seq_bench.vvp" "$root/rtl/fgtrim_seq.sv" "$root/model/fgtrim_model.sv" \
        "$root/benches/seq_bench.sv" > "$run/compile.log" 2>&1; then
    cat "$run/compile.log" >&2
    echo "seq_bench: compilation failed" >&2
    exit 1
fi

# RUN
(cd "$run" && vvp -n seq_bench.vvp +params="$root/tests/cases/model_typical.params") > "$run/seq_bench.log" 2>&1
status=$?
grep -E '^(FAIL|note) ' "$run/seq_bench.log" >&2
if [[ $status -ne 0 ]]; then
    tail -20 "$run/seq_bench.log" >&2
    echo "seq_bench: vvp exited with $status, log in $run/seq_bench.log" >&2
    exit 1
fi

# FIGURES
# The bench ends with exactly these two lines; anything else fails the run.
failures=$(tail -2 "$run/seq_bench.log" | sed -n 's/^failures = \(.*\)$/\1/p')
checks=$(tail -1 "$run/seq_bench.log" | sed -n 's/^checks = \(.*\)$/\1/p')
if ! [[ $failures =~ ^[0-9]+$ && $checks =~ ^[0-9]+$ ]]; then
    echo "seq_bench: no failures and checks figures at the end of $run/seq_bench.log" >&2
    exit 1
fi
echo "failures = $failures"
echo "checks = $checks"
