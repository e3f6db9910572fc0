#!/usr/bin/env bash
# Edge move under the 20 MHz ripple against the ripple slot, 32 and 16 MHz crystals, into doc/ripple_phase.png.
# Reads the tables of: make ripple-phase CORNER=ss_cold, then CORNER=ss_hot (build/ripple_phase/CORNER.table).
# usage: bash doc/plots/ripple_phase.sh [CORNER ...], ss_cold and ss_hot by default; OUT and PNG move the files
set -u

folder=${OUT:-}
png=${PNG:-}
[ -n "$folder" ] && folder=$(realpath -m "$folder")
[ -n "$png" ] && png=$(realpath -m "$png")
cd "$(dirname "$0")/../.."
folder=${folder:-build/ripple_phase}
png=${png:-doc/ripple_phase.png}
corners=${*:-ss_cold ss_hot}

fail() {
    echo "ripple_phase.sh: $*" >&2
    exit 1
}

command -v gnuplot > /dev/null || fail "gnuplot is missing (apt-get install gnuplot-nox)"
[ -d "$folder" ] || fail "no folder $folder; run make ripple-phase CORNER=... first"

data=$(mktemp)
trap 'rm -f "$data"' EXIT

# rows of the sweep's table: | crystal | slot | delay (ns) | shift (ps) |
for corner in $corners; do
    table=$folder/$corner.table
    [ -r "$table" ] || fail "no $table; run make ripple-phase CORNER=$corner"
    awk -v corner="$corner" -v table="$table" '
        /^\| f(32|16) \|/ {
            split($0, cell, "|")
            crystal = cell[2]; slot = cell[3]; shift = cell[5]
            gsub(/ /, "", crystal); gsub(/ /, "", slot); gsub(/ /, "", shift)
            if (slot !~ /^[0-3]$/ || shift !~ /^[0-9]+(\.[0-9]+)?$/) {
                printf "ripple_phase.sh: %s: unreadable row: %s\n", table, $0 > "/dev/stderr"
                failed = 1
                exit 1
            }
            if ((crystal, slot) in seen) {
                printf "ripple_phase.sh: %s: %s slot %s appears twice\n", table, crystal, slot > "/dev/stderr"
                failed = 1
                exit 1
            }
            seen[crystal, slot] = 1
            print corner, crystal, slot, shift
        }
        END {
            if (failed) exit 1
            split("f32 f16", crystals, " ")
            for (c = 1; c <= 2; c++) {
                for (slot = 0; slot < 4; slot++) {
                    if (!((crystals[c], slot) in seen)) {
                        printf "ripple_phase.sh: %s: no %s slot %d\n", table, crystals[c], slot > "/dev/stderr"
                        exit 1
                    }
                }
            }
        }' "$table" >> "$data" || exit 1
done

echo "edge shift (ps) from $folder"
awk '{ printf "%-8s %s slot %s: %s\n", $1, $2, $3, $4 }' "$data"

mkdir -p "$(dirname "$png")"
gnuplot << EOF || fail "gnuplot failed"
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output "$png"
set title "Edge move under 100 mV, 20 MHz VDD ripple, range H, punkel_gm extracted"
set xlabel "ripple slot (0.78 ns a slot at 32 MHz, 1.56 ns at 16 MHz)"
set ylabel "edge shift (ps)"
set xrange [-0.2:3.2]
set xtics 1
set yrange [0:150<*]
set grid
set key top left horizontal maxrows 2
set arrow from -0.2,100 to 3.2,100 nohead linewidth 2 linecolor rgb "red"
set label "limit 100 ps" at -0.15,104 left textcolor rgb "red"
set arrow from -0.2,30 to 3.2,30 nohead linewidth 2 dashtype 2 linecolor rgb "dark-orange"
set label "stretch 30 ps" at -0.15,25 left textcolor rgb "dark-orange"
corners = "$corners"
crystals = "f32 f16"
colours = "#1f5fbf #2a9d3a"
plot for [i = 1:words(corners)] for [j = 1:2] \
    "$data" using 3:(strcol(1) eq word(corners, i) && strcol(2) eq word(crystals, j) ? \$4 : NaN) \
    with linespoints linewidth 2 dashtype i pointtype 6 + i linecolor rgb word(colours, j) \
    title sprintf("%s MHz, %s", word(crystals, j)[2:], word(corners, i))
EOF
[ -s "$png" ] || fail "gnuplot wrote no $png"
echo "ripple_phase.sh: wrote $png"
