#!/usr/bin/env bash
# ==========================================================================
# reset.sh  Reset test of ninrow_trim under Icarus
# ==========================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
rtl="${NINROW_TRIM_RTL:-$root/rtl/ninrow_trim.sv}"
work="${SIGNOFF_DIR:-$root/build/trim_flow/reset}"
mkdir -p "$work"

# Compile and run
if ! iverilog -g2012 -o "$work/tb_reset.vvp" -s tb_reset \
        "$root/benches/logic/tb_reset.sv" "$rtl" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "reset.sh: compilation failed" >&2
    exit 1
fi

if ! vvp -n "$work/tb_reset.vvp" > "$work/sim.log" 2>&1; then
    cat "$work/sim.log" >&2
    echo "reset.sh: simulation failed" >&2
    exit 1
fi
cat "$work/sim.log"

# Figure
# The total is printed only after the bench's own end line and with no
# failure, so that a run cut short never reads as zero unknowns.
if ! grep -q '^tb_reset: end$' "$work/sim.log"; then
    echo "reset.sh: the bench did not reach its end" >&2
    exit 1
fi
failures=$(sed -n 's/^failures \([0-9][0-9]*\)$/\1/p' "$work/sim.log")
total=$(sed -n 's/^unknown_total \([0-9][0-9]*\)$/\1/p' "$work/sim.log")
if [[ -z "$failures" || -z "$total" ]]; then
    echo "reset.sh: totals missing from the log" >&2
    exit 1
fi
if (( failures != 0 )); then
    echo "reset.sh: $failures bench errors" >&2
    exit 1
fi
echo "reset_unknown_bits = $total"
