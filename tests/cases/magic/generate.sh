#!/bin/sh
# Draws and extracts the Magic nets with layout/extract.sh, then imports each
# with odrin import. tests/import.rs runs it into a scratch folder and
# compares the totals with the committed files.
# usage: generate.sh ODRIN FOLDER
set -eu
odrin=$1
folder=$2
layout=$(dirname "$0")/../../../layout

"$layout/extract.sh" "$folder"

# straight lines from buf_4's X to inv_1's A
for name in net_m1_100u net_m1_400u net_m2_100u net_m2_400u; do
    "$odrin" import "$folder/$name.spice" --net "$name" --ports drv,ld0 -o "$folder/$name.spef"
done

# the branched route, buf_4 to two inv_1
"$odrin" import "$folder/net_route_branch.spice" --net net_route_branch --ports drv,ld0,ld1 -o "$folder/net_route_branch.spef"
