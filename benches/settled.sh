#!/bin/sh
# Growth against the motional preset for one bench crystal at one corner, outside CI.
#   sh benches/settled.sh CORNER CASE "VX1 VX2 ..." [OUTDIR]
# The regulated swing is where the growth changes sign (benches/settled.sp).
set -eu
corner=${1:?corner (tt ss_cold ss_hot ff_cold ff_hot)}
case=${2:?case 1 to 7 (32, 16, 8, 4 and 20 MHz, then 16 and 4 MHz with C0 = 1 pF)}
vxs=${3:?list of presets in V}
out=${4:-build/settled/${corner}_${case}}
RUN_SET="set case=$case
set vxs=( $vxs )" sh "$(dirname "$0")/schematic_run.sh" "$corner" settled "$out"
