#!/usr/bin/env bash
# -R at the crystal port against frequency, each range and corner, into doc/rneg_freq.png.
# Reads the run of: signoff sim signoff/punkel.toml rneg_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/plots/rneg
# usage: bash doc/plots/rneg_freq.sh [FOLDER [PNG]], build/plots/rneg and doc/rneg_freq.png by default
set -u

folder=${1:-}
png=${2:-}
[ -n "$folder" ] && folder=$(realpath -m "$folder")
[ -n "$png" ] && png=$(realpath -m "$png")
cd "$(dirname "$0")/../.."
folder=${folder:-build/plots/rneg}
png=${png:-doc/rneg_freq.png}
corners="tt ss_cold ss_hot ff_cold ff_hot"

fail() {
    echo "rneg_freq.sh: $*" >&2
    exit 1
}

command -v gnuplot > /dev/null || fail "gnuplot is missing (apt-get install gnuplot-nox)"
[ -d "$folder/spec/rneg_sweep" ] || fail "no $folder/spec/rneg_sweep; run the signoff sim named at the top of this script"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Each range's file: a header "frequency rneg", then the bench's own grid of points in Hz and ohm.
# The limit frequency must be a grid point, so -R there is read, not interpolated.
check() {
    local file=$1 points=$2 stop=$3 at=$4 out=$5
    [ -r "$file" ] || fail "no $file"
    awk -v file="$file" -v points="$points" -v stop="$stop" -v at="$at" '
        function bad(why) {
            printf "rneg_freq.sh: %s line %d: %s\n", file, NR, why > "/dev/stderr"
            failed = 1
            exit 1
        }
        NR == 1 {
            if ($1 != "frequency" || $2 != "rneg" || NF != 2) bad("header is not frequency, rneg")
            next
        }
        {
            if (NF != 2) bad(NF " columns, not 2")
            for (i = 1; i <= 2; i++)
                if ($i !~ /^[-+]?[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?$/) bad("not a number: " $i)
            if (rows > 0 && $1 + 0 <= last) bad("frequency does not increase")
            last = $1 + 0
            rows++
            if (rows == 1) first = $1 + 0
            if (abs($1 - at) < 1) found = $2 + 0
            if (rows == 1 || $2 + 0 > peak) { peak = $2 + 0; peak_at = $1 + 0 }
            printf "%.6g %.6g\n", $1/1e6, $2
        }
        function abs(x) { return x < 0 ? -x : x }
        END {
            if (failed) exit 1
            if (rows != points) {
                printf "rneg_freq.sh: %s holds %d points, not %d\n", file, rows, points > "/dev/stderr"
                exit 1
            }
            if (abs(first - 1e6) > 1 || abs(last - stop) > 1) {
                printf "rneg_freq.sh: %s sweeps %g to %g Hz, not 1e6 to %g\n", file, first, last, stop > "/dev/stderr"
                exit 1
            }
            if (found == "") {
                printf "rneg_freq.sh: %s has no point at %g Hz\n", file, at > "/dev/stderr"
                exit 1
            }
            printf "%.1f %.2f %.1f\n", found, peak_at/1e6, peak > "/dev/stderr"
        }' "$file" > "$out" 2> "$out.figures" || { cat "$out.figures" >&2; exit 1; }
}

printf "%-8s %-5s %14s %14s %14s\n" corner range "-R at limit" "peak (MHz)" "peak -R (ohm)"
for corner in $corners; do
    run=$folder/spec/rneg_sweep/$corner
    [ -r "$run/run.log" ] || fail "no $run/run.log"
    if grep -q -i -E "^error|fatal" "$run/run.log"; then
        fail "ngspice reported an error in $run/run.log"
    fi
    check "$run/rneg_h.dat" 119 60e6 32e6 "$work/${corner}_h.dat"
    check "$run/rneg_l.dat" 77 20e6 8e6 "$work/${corner}_l.dat"
    read -r at peak_at peak < "$work/${corner}_h.dat.figures"
    printf "%-8s %-5s %14s %14s %14s\n" "$corner" "H" "$at (32 MHz)" "$peak_at" "$peak"
    read -r at peak_at peak < "$work/${corner}_l.dat.figures"
    printf "%-8s %-5s %14s %14s %14s\n" "$corner" "L" "$at (8 MHz)" "$peak_at" "$peak"
done

mkdir -p "$(dirname "$png")"
gnuplot << EOF || fail "gnuplot failed"
set encoding utf8
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output "$png"
corners = "$corners"
colours = "#000000 #1f4fbf #3fb0e0 #d07a00 #a03ca0"
\$limit_h << END
32 120
END
\$limit_l << END
8 450
END
set multiplot layout 1,2 title "−R at the crystal port, C0 = 3 pF, slicer balanced, punkel_gm extracted (rneg_sweep)"
set logscale y
set grid linecolor rgb "#dddddd" linewidth 1 dashtype solid
set xlabel "frequency (MHz)"
set ylabel "−R (Ω)"
set key top right

set title "range H"
set xrange [0:60]
set yrange [40:6000]
set ytics ("50" 50, "100" 100, "200" 200, "500" 500, "1k" 1000, "2k" 2000, "5k" 5000)
set arrow 1 from 0,120 to 60,120 nohead dashtype 2 linewidth 2 linecolor rgb "red"
set label 1 "3 × 40 Ω ESR" at 2,100 left textcolor rgb "red"
set label 2 "limit at 32 MHz" at 32,78 center textcolor rgb "red"
plot for [i = 1:words(corners)] "$work/".word(corners, i)."_h.dat" using 1:2 with lines linewidth 1 linecolor rgb word(colours, i) title word(corners, i), \
    \$limit_h using 1:2 with points pointtype 7 pointsize 1.3 linecolor rgb "red" notitle

set title "range L"
set xrange [0:20]
set yrange [80:20000]
set ytics ("100" 100, "200" 200, "500" 500, "1k" 1000, "2k" 2000, "5k" 5000, "10k" 10000, "20k" 20000)
set arrow 1 from 0,450 to 20,450 nohead dashtype 2 linewidth 2 linecolor rgb "red"
set label 1 "3 × 150 Ω ESR" at 0.7,390 left textcolor rgb "red"
set label 2 "limit at 8 MHz" at 8,300 center textcolor rgb "red"
unset ylabel
plot for [i = 1:words(corners)] "$work/".word(corners, i)."_l.dat" using 1:2 with lines linewidth 1 linecolor rgb word(colours, i) notitle, \
    \$limit_l using 1:2 with points pointtype 7 pointsize 1.3 linecolor rgb "red" notitle
unset multiplot
EOF
[ -s "$png" ] || fail "gnuplot wrote no $png"
echo "rneg_freq.sh: wrote $png"
