#!/bin/sh
# Writes the generated nets of tests/cases with odrin gen; tests/cases.rs runs
# it into a scratch folder and compares the bytes with the committed files.
# Section values follow sky130A's Magic rules at minimum width (0.14 um):
# 0.89 ohm/um on met1 and met2, about 0.09 fF/um alone and 0.17 fF/um between
# neighbours on met1, 0.08 fF/um alone on met2.
# usage: generate.sh ODRIN FOLDER
set -eu
odrin=$1
folder=$2

# a tree with two loads, a few hundred ohms and tens of fF in each branch
"$odrin" gen tree --name net_branch3 --loads 2 --trunk-sections 10 --branch-sections 8 --ohms 30 --ff 3 --seed 3 -o "$folder/net_branch3.spef"

# three 50 um met2 sections
"$odrin" gen ladder --name net_ladder3 --sections 3 --ohms 45 --ff 6 --seed 4 -o "$folder/net_ladder3.spef"

# ten sections of 50 ohm and 22 fF
"$odrin" gen ladder --name net_ladder10 --sections 10 --ohms 50 --ff 22 --seed 10 -o "$folder/net_ladder10.spef"

# 1 mm of met1 between neighbours, in 10 um sections
"$odrin" gen ladder --name net_ladder100 --sections 100 --ohms 8.9 --ff 1.7 --seed 100 -o "$folder/net_ladder100.spef"

# a 200 um met2 trunk, then branches of 120 and 60 um
"$odrin" gen tree --name net_tree2 --loads 2 --trunk-sections 20 --branch-sections 12,6 --ohms 8.9 --ff 0.8 --seed 20 -o "$folder/net_tree2.spef"

# a 150 um met1 trunk, then branches of 200, 100 and 50 um between neighbours
"$odrin" gen tree --name net_tree3 --loads 3 --trunk-sections 15 --branch-sections 20,10,5 --ohms 8.9 --ff 1.7 --seed 30 -o "$folder/net_tree3.spef"

# two and three coupled met2 lines of 400 um in 10 um sections, in a folder of
# their own because other tools take one net a file
"$odrin" gen bus --name bus2 --lines 2 --length 400 --sections 40 --seed 2 -o "$folder/bus/bus2.spef"
"$odrin" gen bus --name bus3 --lines 3 --length 400 --sections 40 --seed 3 -o "$folder/bus/bus3.spef"
