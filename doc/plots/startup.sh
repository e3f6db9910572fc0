#!/usr/bin/env bash
# Start-up envelope of the model: swing against time for the crystals h32, h16, l8 and l4.
# Reads FOLDER/NAME.csv from the model harness (make model writes them to build/model/spec/model/tt).
# usage: bash doc/plots/startup.sh FOLDER [PNG], PNG defaults to doc/startup.png
set -u

folder=${1:-}
png=${2:-}
[ -n "$folder" ] && folder=$(realpath -m "$folder")
[ -n "$png" ] && png=$(realpath -m "$png")
cd "$(dirname "$0")/../.."
png=${png:-doc/startup.png}
crystals="h32 h16 l8 l4"

fail() {
    echo "startup.sh: $*" >&2
    exit 1
}

[ -n "$folder" ] || fail "usage: bash doc/plots/startup.sh FOLDER [PNG]"
[ -d "$folder" ] || fail "no folder $folder"
command -v gnuplot > /dev/null || fail "gnuplot is missing (apt-get install gnuplot-nox)"

# The harness writes one header line starting with '#', then nine numbers a row:
# time s, swing V, xin_amp, xout_amp, filt V, ibp A, vin_avg, vout_avg, idd A.
for name in $crystals; do
    file=$folder/$name.csv
    [ -r "$file" ] || fail "no $file"
    awk -F, -v file="$file" '
        function bad(why) {
            printf "startup.sh: %s line %d: %s\n", file, NR, why > "/dev/stderr"
            failed = 1
            exit 1
        }
        NR == 1 {
            if ($0 !~ /^#/) bad("the first line is not a header starting with #")
            next
        }
        /^[[:space:]]*$/ { next }
        {
            if (NF != 9) bad(NF " columns, not 9")
            for (i = 1; i <= 9; i++) {
                if ($i !~ /^[[:space:]]*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[[:space:]]*$/)
                    bad("column " i " is not a number: " $i)
            }
            if (rows > 0 && $1 + 0 <= last) bad("time does not increase")
            if ($2 + 0 < 0) bad("negative swing")
            last = $1 + 0
            rows++
        }
        END {
            if (failed) exit 1
            if (rows < 2) {
                printf "startup.sh: %s holds %d rows, too few to plot\n", file, rows > "/dev/stderr"
                exit 1
            }
        }' "$file" || exit 1
done

mkdir -p "$(dirname "$png")"
gnuplot << EOF || fail "gnuplot failed"
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output "$png"
set datafile separator ","
set datafile commentschars "#"
set title "Start-up envelope of the model, $(basename "$folder")"
set xlabel "time (ms)"
set ylabel "swing (V)"
set key bottom right
set grid
plot for [name in "$crystals"] "$folder/".name.".csv" using (\$1*1e3):2 with lines linewidth 2 title name
EOF
[ -s "$png" ] || fail "gnuplot wrote no $png"
echo "startup.sh: wrote $png"
