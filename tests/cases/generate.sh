#!/bin/sh
# Writes the generated nets of tests/cases with odrin gen; tests/cases.rs runs
# it into a scratch folder and compares the bytes with the committed files.
# usage: generate.sh ODRIN FOLDER
set -eu
odrin=$1
folder=$2

# a tree with two loads, a few hundred ohms and tens of fF in each branch
"$odrin" gen tree --name net_branch3 --loads 2 --trunk-sections 10 --branch-sections 8 --ohms 30 --ff 3 --seed 3 -o "$folder/net_branch3.spef"

# ten sections of 50 ohm and 22 fF
"$odrin" gen ladder --name net_ladder10 --sections 10 --ohms 50 --ff 22 --seed 10 -o "$folder/net_ladder10.spef"
