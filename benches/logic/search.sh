#!/usr/bin/env bash
# ==========================================================================
# search.sh  Trim search bench of ninrow_trim on the model
# ==========================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
rtl="${NINROW_TRIM_RTL:-$root/rtl/ninrow_trim.sv}"
work="${SIGNOFF_DIR:-$root/build/logic_bench}/search"
mkdir -p "$work"

# Compile and run
# The bench goes first, so that its timescale also covers the RTL.
if ! iverilog -g2012 -o "$work/tb_trim.vvp" -s tb_trim \
        "$root/benches/logic/tb_trim.sv" "$root/model/ninrow_model.sv" "$rtl" \
        > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "search.sh: compilation failed" >&2
    exit 1
fi

if ! vvp -n "$work/tb_trim.vvp" "+model_params=$root/tests/cases/logic/typical.params" \
        > "$work/sim.log" 2>&1; then
    cat "$work/sim.log" >&2
    echo "search.sh: simulation failed" >&2
    exit 1
fi
grep '^miss:' "$work/sim.log" >&2 || true

# Figures
# Printed only after the bench's end line, so that a run cut short never
# reads as zero failures.
if ! grep -q '^tb_trim: end$' "$work/sim.log"; then
    cat "$work/sim.log" >&2
    echo "search.sh: the bench did not reach its end" >&2
    exit 1
fi
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/sim.log")
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$work/sim.log")
if [[ -z "$failures" || -z "$cases" ]]; then
    echo "search.sh: figures missing from the log" >&2
    exit 1
fi
echo "failures = $failures"
echo "cases = $cases"
