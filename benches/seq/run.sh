#!/usr/bin/env bash
# seq bench runner: compiles the sequencer RTL with its self-checking bench in Icarus
# (iverilog -g2012), runs it, and prints the figure
#   failures = N
# only when the bench ran to its end: its completion line must report the count of random
# cycles asked for here. A compile error, a bench that stops early (a $fatal, a crash, a
# missing completion line or count) exits non-zero and prints no figure.
# Run from the project's root: bash benches/seq/run.sh; it works in $SIGNOFF_DIR (signoff
# sets it), else in build/seq.
set -euo pipefail

N_RANDOM=20000          # random cycles, fixed
SEED=20250611           # the random sequence's seed, fixed

out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"
log="$out/seq.log"

if ! iverilog -g2012 -Wall -Wno-timescale -DN_RANDOM=$N_RANDOM -DSEED=$SEED -o "$out/seq.vvp" \
        benches/seq/tb_kedgegain_seq.sv rtl/kedgegain_seq.sv >"$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "seq: error: iverilog failed (see above)" >&2
    exit 1
fi
if ! vvp -n "$out/seq.vvp" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "seq: error: vvp failed" >&2
    exit 1
fi

# the bench's own lines: failures, coverage and completion (kept to stderr, no figure form)
grep -E '^(FAIL|seq bench)' "$log" | sed 's/=/:/g' >&2 || true

if ! grep -qx "seq bench complete: random cycles = $N_RANDOM, checks = [0-9]*, cycles = [0-9]*" "$log"; then
    echo "seq: error: the bench did not reach its end with $N_RANDOM random cycles ($log)" >&2
    exit 1
fi
n=$(sed -n 's/^seq bench failures: \([0-9][0-9]*\)$/\1/p' "$log")
if [ -z "$n" ] || [ "$(grep -c '^seq bench failures: ' "$log")" -ne 1 ]; then
    echo "seq: error: no single failure count in $log" >&2
    exit 1
fi
echo "failures = $n"
