#!/bin/sh
# Runs benches/settled.sp at one corner for one crystal case, outside CI.
#   sh benches/settled.sh CORNER CASE "VX1 VX2 ..." [OUTDIR]
# CORNER is one of the locked corners; the kit's corner libraries are taken from $PDK_ROOT.
set -eu
corner=${1:?corner (tt ss_cold ss_hot ff_cold ff_hot)}
case=${2:?case 1 to 5 (32, 16, 8, 4 and 20 MHz)}
vxs=${3:?list of presets in V}
out=${4:-build/settled/${corner}_${case}}
: "${PDK_ROOT:?PDK_ROOT is not set}"
case $corner in
  tt) p=tt; v=1.2; t=27; rc=typ ;;
  ss_cold) p=ss; v=1.08; t=-40; rc=wcs ;;
  ss_hot) p=ss; v=1.08; t=105; rc=wcs ;;
  ff_cold) p=ff; v=1.32; t=-40; rc=bcs ;;
  ff_hot) p=ff; v=1.32; t=105; rc=bcs ;;
  *) echo "settled.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
for f in cornerMOSlv.lib cornerRES.lib cornerCAP.lib; do
  test -f "$m/$f" || { echo "settled.sh: missing $m/$f" >&2; exit 2; }
done
mkdir -p "$out"
root=$(cd "$(dirname "$0")/.." && pwd)
{
  echo "* settled at $corner"
  echo ".lib $m/cornerMOSlv.lib mos_$p"
  echo ".lib $m/cornerRES.lib res_$rc"
  echo ".lib $m/cornerCAP.lib cap_$rc"
  echo ".temp $t"
  echo ".param vdd=$v"
  echo ".include $root/cells/punkel_bias.spice"
  echo ".include $root/cells/punkel_gm.spice"
  echo ".include $root/cells/punkel_rfb.spice"
  echo ".include $root/cells/punkel_slicer.spice"
  echo ".include $root/cells/punkel.spice"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  grep -v -e '^\.include ../cells' -e '^\.param vdd=' -e '^\* punkel settled' "$root/benches/settled.sp" \
    | sed -e "s#^\.include \([a-z]*\.inc\)#.include $root/benches/\1#"
} > "$out/run.sp"
cd "$out"
o=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for f in psp103.osdi psp103_nqs.osdi r3_cmc.osdi; do
    test -f "$o/$f" || { echo "settled.sh: missing $o/$f" >&2; exit 2; }
    echo "osdi $o/$f"
  done
  echo "set case=$case"
  echo "set vxs=( $vxs )"
} > .spiceinit
ngspice -b run.sp > run.log 2>&1 || { echo "settled.sh: ngspice failed, see $out/run.log" >&2; exit 1; }
grep '^case = ' run.log
