#!/bin/sh
# Draws the nets in Magic and writes each one's RC netlist as FOLDER/NAME.spice.
# Magic's own files (.ext, .res.ext) go to FOLDER/scratch.
# usage: extract.sh FOLDER [NAME ...]
set -eu
if [ $# -lt 1 ]; then
    echo "usage: extract.sh FOLDER [NAME ...]" >&2
    exit 2
fi
layout=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
folder=$(cd "$1" && pwd)
shift
if [ $# -eq 0 ]; then
    set -- net_m1_100u net_m1_400u net_m2_100u net_m2_400u net_route_branch
fi
rcfile=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

for name in "$@"; do
    scratch=$folder/scratch/$name
    rm -rf "$scratch"
    mkdir -p "$scratch"
    cat > "$scratch/run.tcl" <<EOF
source $layout/draw.tcl
source $layout/extract.tcl
extract_net $name $scratch
quit -noprompt
EOF
    echo "extracting $name"

    # run from the scratch folder, where Magic leaves anything it writes unasked
    if ! (cd "$scratch" && magic -dnull -noconsole -rcfile "$rcfile" run.tcl > magic.log 2>&1); then
        echo "$name: magic failed, see $scratch/magic.log" >&2
        exit 1
    fi
    if [ ! -s "$scratch/$name.spice" ]; then
        echo "$name: no netlist written, see $scratch/magic.log" >&2
        exit 1
    fi
    mv "$scratch/$name.spice" "$folder/$name.spice"
    echo "  wrote $folder/$name.spice"
done
