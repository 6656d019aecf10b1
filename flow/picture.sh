#!/usr/bin/env bash
# Picture of the routed nikel_ctrl
set -euo pipefail
flow_dir="$(cd "$(dirname "$0")" && pwd)"
work_home="${WORK_HOME:-$flow_dir/../build/flow}"
odb="$work_home/results/asap7/nikel_ctrl/base/6_final.odb"
picture="$(realpath -m "${1:-$flow_dir/../doc/flow_nikel_ctrl.png}")"
full="$work_home/picture_full.png"

[ -f "$odb" ] || { echo "missing $odb: run flow/run.sh first"; exit 1; }
command -v convert >/dev/null || { echo "missing ImageMagick convert"; exit 1; }

# draw the layout without supply nets and fillers
echo "picture: drawing $odb"
rm -f "$full"
CTRL_ODB="$odb" CTRL_PICTURE="$full" CTRL_WIDTH="${WIDTH:-600}" QT_QPA_PLATFORM=offscreen \
  openroad -no_init -no_splash -threads 1 -exit "$flow_dir/picture.tcl"
[ -s "$full" ] || { echo "no picture drawn"; exit 1; }

# reduce to a palette to keep the file small
convert "$full" -colors 128 "$picture"
echo "picture: $picture, $(stat -c %s "$picture") bytes"
