#!/usr/bin/env bash
# punkel model bench: block runs at the corner, the parameter file, the model in Icarus
set -euo pipefail

fail() {
    echo "model: $*" >&2
    exit 1
}

for var in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT; do
    [ -n "${!var:-}" ] || fail "$var is not set (run through signoff, or see make model)"
done
for tool in ngspice iverilog vvp python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
root=$(pwd)
dir=$SIGNOFF_DIR
corner=$SIGNOFF_CORNER
[ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
[ -f "$stdcells" ] || fail "no standard cells at $stdcells"
mkdir -p "$dir"
grep -q "vs_h32_${corner}=" "$root/benches/preset.inc" \
    || fail "no recorded swings for corner '$corner' in benches/preset.inc"

# one thread a run, the kit's compact models
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set numdgt=10"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        [ -f "$osdi/$model.osdi" ] || fail "no $osdi/$model.osdi"
        echo "osdi $osdi/$model.osdi"
    done
} > "$dir/.spiceinit"

# block decks: the run's header and cells, then what each block needs around it; grid and det
# run as two halves side by side (part), which params.py reads as one log
deck() {
    local name=$1 out=$2 part=$3
    shift 3
    {
        echo "* punkel model block run $out at $corner"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        for extra in "$@"; do
            echo ".include $extra"
        done
        echo ".include $root/benches/iref.inc"
        echo ".param part=$part"
        tail -n +2 "$root/model/$name.sp"
    } > "$dir/$out.sp"
}
deck ac ac 0 "$root/cells/punkel.spice" "$stdcells"
deck grid grid_h 1
deck grid grid_l 0
deck det det_h 0
deck det det_l 1
deck slicer slicer 0 "$stdcells"

# one ngspice thread a run
runs=(ac grid_h grid_l det_h det_l slicer)
declare -A pids
for name in "${runs[@]}"; do
    (cd "$dir" && exec ngspice -b "$name.sp" > "$name.log" 2>&1) &
    pids[$name]=$!
done
status=0
for name in "${runs[@]}"; do
    if ! wait "${pids[$name]}"; then
        echo "model: ngspice stopped with an error on $name, see $dir/$name.log" >&2
        status=1
    fi
done
[ $status -eq 0 ] || exit 1
cat "$dir/grid_h.log" "$dir/grid_l.log" > "$dir/grid.log"
cat "$dir/det_h.log" "$dir/det_l.log" > "$dir/det.log"

params=$dir/punkel_$corner.par
python3 "$root/model/params.py" "$dir" "$params" "$corner" "$SIGNOFF_VDD" "$SIGNOFF_TEMP" >&2 \
    || fail "no parameter file"

# the model, its own testbench, then the bench crystals
iverilog -g2012 -o "$dir/punkel_run.vvp" "$root/model/punkel.sv" "$root/model/punkel_run.sv" \
    || fail "the model does not compile"
iverilog -g2012 -o "$dir/punkel_tb.vvp" "$root/model/punkel.sv" "$root/model/punkel_tb.sv" \
    || fail "the testbench does not compile"

# testbench and the four crystals side by side
(cd "$dir" && exec vvp -n punkel_tb.vvp +params="$params" > testbench.log 2>&1) &
tb_pid=$!

# name, series resonance, Cm, ESR, range, run length
crystals=(
    "h32 32.0e6 6e-15 40 1 2.5e-3"
    "h16 16.0e6 8e-15 40 1 2.5e-3"
    "l8 8.0e6 12e-15 150 0 4e-3"
    "l4 4.0e6 12e-15 150 0 4e-3"
)
names=()
declare -A run_pids
for line in "${crystals[@]}"; do
    read -r name freq cm esr range tstop <<< "$line"
    (cd "$dir" && exec vvp -n punkel_run.vvp +params="$params" +name="$name" +f="$freq" +cm="$cm" \
        +esr="$esr" +c0=3e-12 +range="$range" +tstop="$tstop" +csv="$dir/$name.csv" > "run_$name.log" 2>&1) &
    run_pids[$name]=$!
    names+=("$name")
done
# A failed check of the testbench is a figure (row model_testbench), so the crystals' figures
# still count; a testbench that stops on anything else is a failed run.
status=0
if wait $tb_pid && grep -q "checks passed" "$dir/testbench.log"; then
    testbench_failed=0
elif grep -q "punkel_tb: failed:" "$dir/testbench.log"; then
    testbench_failed=1
    echo "model: a check of the model's testbench failed at $corner, see $dir/testbench.log" >&2
else
    echo "model: the model's testbench stopped at $corner, see $dir/testbench.log" >&2
    status=1
fi
: > "$dir/model_figures.txt"
for name in "${names[@]}"; do
    if ! wait "${run_pids[$name]}"; then
        echo "model: the model's run on the $name crystal failed, see $dir/run_$name.log" >&2
        status=1
    elif ! grep '=' "$dir/run_$name.log" >> "$dir/model_figures.txt"; then
        echo "model: no figures in $dir/run_$name.log" >&2
        status=1
    fi
done
[ $status -eq 0 ] || exit 1

cat "$dir/model_figures.txt"
python3 "$root/model/compare.py" "$dir/model_figures.txt" "$params" "$root/benches/preset.inc" "$corner" \
    || fail "no comparison with the transistors"
echo "testbench_failed = $testbench_failed"
