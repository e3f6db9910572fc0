#!/usr/bin/env bash
# Own tests, then every sign-off configuration, then the open items.
# The own tests and the drawn core's configuration run beside the macro's configuration, which
# keeps every core busy for most of its half hour; their output is printed once they are done.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
main_config=signoff/punkel.toml
# signoff shares its jobs between the planted faults, so with one job a core the model's fifth
# corner waits for a whole model run while most cores stand idle; a quarter more jobs lets every
# corner of both faults start at once (doc/failures.md, CI ran over its half hour again)
cores=$(nproc)
jobs=${JOBS:-$((cores + cores / 4))}

count() {
    if [ "$1" -eq 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAILED: $2"; fi
}

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the drawn core, which both configurations read, before the suites, so that none of them sees
# build/ appear in the project while it runs
make layout
count $? "make layout"

# own measurement tests in the background, each suite's output in its own file
for suite in tests/*.test; do
    tclsh "$suite" > "$work/$(basename "$suite").out" 2>&1
done &
suites_pid=$!

# sign-off, every configuration that is not a limits file; the others beside the main one
[ -f "$main_config" ] || { echo "tests: $main_config is missing" >&2; exit 1; }
declare -A side_pids
for config in signoff/*.toml; do
    case "$config" in *.limits.toml | "$main_config") continue ;; esac
    log="$work/$(basename "$config" .toml).log"
    signoff run "$config" -j 1 > "$log" 2>&1 &
    side_pids[$config]=$!
done
signoff run "$main_config" -j "$jobs"
count $? "signoff run $main_config"
for config in "${!side_pids[@]}"; do
    wait "${side_pids[$config]}"
    status=$?
    echo
    cat "$work/$(basename "$config" .toml).log"
    count $status "signoff run $config"
done

# the own tests' output and totals
wait "$suites_pid"
echo
for suite in tests/*.test; do
    out=$(cat "$work/$(basename "$suite").out" 2>/dev/null) || { count 1 "$suite did not run"; continue; }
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

echo
echo "signoff/pending:"
cat signoff/pending
echo
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
