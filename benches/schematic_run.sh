#!/bin/sh
# Runs one bench deck outside CI on the schematics, at a locked corner or at a crossing of the
# specification's ranges. Device probes (@n...[vdss]) work here, as they do not on extracted cells.
#   sh benches/schematic_run.sh CORNER BENCH [OUTDIR]
# RUN_SET may hold more .spiceinit lines, such as control variables the deck reads.
# At a crossing the transient benches take the presets of the locked corner named beside it.
# GM=extracted takes punkel_gm from make layout's merged extraction, as the CI benches do.
set -eu
crossing=${1:?corner (tt ss_cold ss_hot ff_cold ff_hot) or crossing (ss_cold_bcs ff_hot_low ff_hot_wcs ss_hot_bcs)}
bench=${2:?bench deck name, for example negr}
out=${3:-build/outside/${crossing}_${bench}}
: "${PDK_ROOT:?PDK_ROOT is not set}"
case $crossing in
  tt) p=tt; v=1.2; t=27; rc=typ; presets=tt ;;
  ss_cold) p=ss; v=1.08; t=-40; rc=wcs; presets=ss_cold ;;
  ss_hot) p=ss; v=1.08; t=105; rc=wcs; presets=ss_hot ;;
  ff_cold) p=ff; v=1.32; t=-40; rc=bcs; presets=ff_cold ;;
  ff_hot) p=ff; v=1.32; t=105; rc=bcs; presets=ff_hot ;;
  ss_cold_bcs) p=ss; v=1.08; t=-40; rc=bcs; presets=ss_cold ;;
  ff_hot_low) p=ff; v=1.08; t=105; rc=bcs; presets=ff_hot ;;
  ff_hot_wcs) p=ff; v=1.32; t=105; rc=wcs; presets=ff_hot ;;
  ss_hot_bcs) p=ss; v=1.08; t=105; rc=bcs; presets=ss_hot ;;
  *) echo "schematic_run.sh: unknown corner or crossing '$crossing'" >&2; exit 2 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/$bench.sp
test -f "$deck" || { echo "schematic_run.sh: no bench deck $deck" >&2; exit 2; }
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
o=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
cells="punkel_bias punkel_gm punkel_agc punkel_rfb punkel_slicer"
for f in $m/cornerMOSlv.lib $m/cornerRES.lib $m/cornerCAP.lib $o/psp103.osdi $o/psp103_nqs.osdi $o/r3_cmc.osdi; do
  test -f "$f" || { echo "schematic_run.sh: missing $f" >&2; exit 2; }
done
for c in $cells; do
  test -f "$root/cells/$c.spice" || { echo "schematic_run.sh: missing cells/$c.spice" >&2; exit 2; }
done
case ${GM:-schematic} in
  schematic) gm=$root/cells/punkel_gm.spice ;;
  extracted) gm=$root/build/layout/punkel_gm_merged.spice
    test -f "$gm" || { echo "schematic_run.sh: no $gm; run make layout first" >&2; exit 2; } ;;
  *) echo "schematic_run.sh: GM is '$GM', neither schematic nor extracted" >&2; exit 2 ;;
esac
mkdir -p "$out"
{
  head -n 1 "$deck"
  echo "* $crossing: $p, $v V, $t C, passives $rc"
  echo ".lib $m/cornerMOSlv.lib mos_$p"
  echo ".lib $m/cornerRES.lib res_$rc"
  echo ".lib $m/cornerCAP.lib cap_$rc"
  echo ".temp $t"
  for c in $cells; do
    if [ "$c" = punkel_gm ]; then echo ".include $gm"; else echo ".include $root/cells/$c.spice"; fi
  done
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  tail -n +2 "$deck" \
    | sed -e "s#^\.include \.\./cells/#.include $root/cells/#" \
          -e "s#^\.include \([a-z_]*\.inc\)#.include $root/benches/\1#" \
          -e "s#^\.param vdd=.*#.param vdd=$v#"
} > "$out/run.sp"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for f in psp103.osdi psp103_nqs.osdi r3_cmc.osdi; do echo "osdi $o/$f"; done
  echo "set corner=$presets"
  if [ -n "${RUN_SET:-}" ]; then echo "$RUN_SET"; fi
} > "$out/.spiceinit"
cd "$out"
ngspice -b run.sp > run.log 2>&1 || { echo "schematic_run.sh: ngspice failed, see $out/run.log" >&2; exit 1; }
if grep -q -i -e '^error' -e 'simulation interrupted' -e 'no such vector' -e 'not available' run.log; then
  echo "schematic_run.sh: ngspice reported an error, see $out/run.log" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ += ' run.log
