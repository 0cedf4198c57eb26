#!/usr/bin/env bash
# ==========================================================================
# run.sh  Logic benches of ninrow_trim
# ==========================================================================
set -uo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic_bench}"
mkdir -p "$work/reset"
status=0

# Reset test
# reset.sh also prints its whole log, so only its figure is passed on.
if SIGNOFF_DIR="$work/reset" bash "$root/benches/logic/reset.sh" > "$work/reset.out" 2> "$work/reset.err"; then
    grep '^reset_unknown_bits = ' "$work/reset.out" || { echo "run.sh: no reset figure" >&2; status=1; }
else
    cat "$work/reset.err" >&2
    echo "run.sh: reset.sh failed" >&2
    status=1
fi

# Trim search
if bash "$root/benches/logic/search.sh"; then
    :
else
    echo "run.sh: search.sh failed" >&2
    status=1
fi

exit $status
