#!/usr/bin/env bash
# Own tests, then every sign-off configuration, then the open items.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

count() {
    if [ "$1" -eq 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAILED: $2"; fi
}

# own measurement tests
for suite in tests/*.test; do
    out=$(tclsh "$suite" 2>&1)
    echo "$out"
    line=$(echo "$out" | grep -E "Total[[:space:]]+[0-9]+[[:space:]]+Passed" | tail -n 1)
    if [ -z "$line" ]; then
        count 1 "$suite printed no totals"
        continue
    fi
    suite_passed=$(echo "$line" | awk '{for (i = 1; i < NF; i++) if ($i == "Passed") print $(i + 1)}')
    suite_failed=$(echo "$line" | awk '{for (i = 1; i < NF; i++) if ($i == "Failed") print $(i + 1)}')
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
done

# the drawn core, which both configurations read
make layout
count $? "make layout"

# sign-off, every configuration that is not a limits file
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    signoff run "$config" -j "${JOBS:-$(nproc)}"
    count $? "signoff run $config"
done

echo
echo "signoff/pending:"
cat signoff/pending
echo
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
