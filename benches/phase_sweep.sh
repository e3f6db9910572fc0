#!/usr/bin/env bash
# Ripple bench at four ripple phases a crystal, one corner, with the worst phase of each crystal.
set -u
cd "$(dirname "$0")/.."

corner=${1:-}
case "$corner" in
    tt | ss_cold | ss_hot | ff_cold | ff_hot) ;;
    *)
        echo "phase_sweep: unknown corner '$corner' (tt, ss_cold, ss_hot, ff_cold, ff_hot)" >&2
        exit 2
        ;;
esac
out=${OUT:-build/ripple_phase}/$corner
mkdir -p "$(dirname "$out")"

# edge window of benches/ripple.sp
from=1.7e-6
to=2.1e-6

# slots 0 to 3 put the ripple a quarter of the phase spacing later each time
signoff sim signoff/punkel.toml ripple --corner "$corner" --samples 0 --at phase=0,1,2,3 \
    -j "${JOBS:-2}" --out "$out" > "$out.log" 2>&1
echo "signoff sim ended with status $?"
cat "$out.log"

# Each run's edges are compared here over the bench's own window, so the sweep does not hang
# on the post arguments of the sign-off configuration.
runs=$(find "$out/spec/ripple" -mindepth 1 -maxdepth 1 -type d 2>/dev/null | sort)
if [ "$(echo "$runs" | grep -c .)" -ne 4 ]; then
    echo "phase_sweep: expected 4 runs under $out/spec/ripple, found: $runs" >&2
    exit 1
fi
figures=$out.figures
: > "$figures"
for run in $runs; do
    if grep -q -i -E "^error|fatal" "$run/run.log"; then
        echo "phase_sweep: ngspice reported an error in $run/run.log" >&2
        exit 1
    fi
    if ! tclsh benches/edges.tcl "$run" "$from" "$to" >> "$figures"; then
        echo "phase_sweep: edge comparison failed in $run" >&2
        exit 1
    fi
done

awk -v corner="$corner" '
    /^shift_ps_f(32|16)_d[0-3] = / {
        split($1, part, "_")
        crystal = part[3]
        slot = substr(part[4], 2)
        if ($3 !~ /^[0-9.eE+-]+$/) {
            print "phase_sweep: unreadable figure: " $0 > "/dev/stderr"
            bad = 1
        }
        if ((crystal, slot) in shift) {
            print "phase_sweep: " crystal " slot " slot " appears twice" > "/dev/stderr"
            bad = 1
        }
        shift[crystal, slot] = $3
    }
    END {
        step["f32"] = 0.78125
        step["f16"] = 1.5625
        printf "ripple phase sweep at %s (punkel_gm extracted)\n\n", corner
        printf "| crystal | slot | delay (ns) | shift (ps) |\n|---|---|---|---|\n"
        split("f32 f16", crystals, " ")
        for (c = 1; c <= 2; c++) {
            name = crystals[c]
            worst[name] = -1
            for (slot = 0; slot < 4; slot++) {
                if (!((name, slot) in shift)) {
                    print "phase_sweep: no figure for " name " slot " slot > "/dev/stderr"
                    bad = 1
                    continue
                }
                printf "| %s | %d | %.3f | %.1f |\n", name, slot, slot*step[name], shift[name, slot]
                if (shift[name, slot] + 0 > worst[name]) {
                    worst[name] = shift[name, slot] + 0
                    worst_slot[name] = slot
                }
            }
        }
        printf "\n"
        for (c = 1; c <= 2; c++) {
            name = crystals[c]
            if (worst[name] >= 0) {
                printf "worst %s: slot %d (%.3f ns), %.1f ps\n", name, worst_slot[name], worst_slot[name]*step[name], worst[name]
            }
        }
        exit bad
    }' "$figures" | tee "$out.table"
exit "${PIPESTATUS[0]}"
