#!/bin/sh
# Draws the nets in Magic and extracts each one: FOLDER/NAME.ext from the
# plain extraction and FOLDER/NAME.res.ext from extresist, both of one run.
# odrin import reads the two together (see layout/extract.tcl for why).
# Magic's log and anything else it writes go to FOLDER/scratch/NAME.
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

# sky130A.magicrc looks under ~/.ciel when PDK_ROOT is unset, so the
# default of the README is exported before Magic starts
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
if [ ! -f "$rcfile" ]; then
    echo "extract.sh: no $rcfile (PDK_ROOT=$PDK_ROOT)" >&2
    exit 1
fi

for name in "$@"; do
    scratch=$folder/scratch/$name
    rm -rf "$scratch"
    mkdir -p "$scratch"
    cat > "$scratch/run.tcl" <<TCL
source $layout/draw.tcl
source $layout/extract.tcl
extract_net $name $scratch
quit -noprompt
TCL
    echo "extracting $name"

    # run from the scratch folder, where Magic leaves anything it writes unasked
    if ! (cd "$scratch" && magic -dnull -noconsole -rcfile "$rcfile" run.tcl > magic.log 2>&1); then
        echo "$name: magic failed, see $scratch/magic.log" >&2
        exit 1
    fi
    for file in "$name.ext" "$name.res.ext"; do
        if [ ! -s "$scratch/$file" ]; then
            echo "$name: Magic wrote no $file, see $scratch/magic.log" >&2
            exit 1
        fi
    done
    mv "$scratch/$name.ext" "$scratch/$name.res.ext" "$folder/"
    echo "  wrote $folder/$name.ext and $folder/$name.res.ext"
done
