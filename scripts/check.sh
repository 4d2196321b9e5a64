#!/usr/bin/env bash
# Run the tests and every signoff configuration, then count them
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0

# Run the Tcl tests
echo "running Tcl tests"
tclsh tests/all.tcl 2>&1 | tee build/tests.log
summary=$(grep -E '^all\.tcl:\s+Total' build/tests.log | tail -n 1)
if [[ $summary =~ Passed[[:space:]]+([0-9]+).*Failed[[:space:]]+([0-9]+) ]]; then
    passed=$((passed + BASH_REMATCH[1]))
    failed=$((failed + BASH_REMATCH[2]))
else
    echo "the Tcl tests printed no summary"
    failed=$((failed + 1))
fi

# Measure the layout rules of the multiplier
echo "running the layout rules"
if make rules; then
    passed=$((passed + 1))
else
    echo "the layout rules failed"
    failed=$((failed + 1))
fi

# Run each signoff configuration whole
for config in signoff/*.toml; do
    case $config in *.limits.toml) continue ;; esac
    echo "running signoff on $config"
    if signoff run "$config"; then
        passed=$((passed + 1))
    else
        echo "signoff failed on $config"
        failed=$((failed + 1))
    fi
done

# Print what is still open
echo
echo "== signoff/pending: items still open, with their reasons =="
if [ -r signoff/pending ]; then
    cat signoff/pending
    [ -s signoff/pending ] || echo "nothing is open"
else
    echo "signoff/pending is missing"
    failed=$((failed + 1))
fi
echo

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
