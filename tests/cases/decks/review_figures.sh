#!/bin/sh
# Review figures in ngspice
# usage: tests/cases/decks/review_figures.sh, from the project root
set -eu

decks=tests/cases/decks
work=build/review_figures
figures=$work/figures.txt
failed=0
mkdir -p "$work"
: > "$figures"

# Start ngspice as odrin does, because hsa mode changes how the hdll CDL
# instance parameters are read and so moves the inv_1 delay.
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$work/.spiceinit"

fail() {
    echo "FAIL: $*" >&2
    failed=1
}

# run one deck and keep the figures it must print
run() {
    deck=$1
    shift
    log=$work/$(basename "$deck" .sp).log
    echo "running $deck" >&2
    if ! SPICE_USERINIT_DIR=$work ngspice -b "$decks/$deck" > "$log.tmp" 2>&1; then
        mv "$log.tmp" "$log"
        fail "ngspice exited with an error on $deck, see $log"
        return
    fi
    mv "$log.tmp" "$log"

    # refuse a run without hsa mode or with an error line
    if ! grep -q '^Note: Compatibility modes selected: hs a' "$log"; then
        fail "$deck ran without hsa mode, see $log"
    fi
    if grep -iE '^[[:space:]]*(error|fatal)|timestep too small|singular matrix' "$log" >&2; then
        fail "$deck logged an error, see $log"
    fi
    grep '^Doing analysis at TEMP' "$log" | sed 's/^/  /' >&2

    for name in "$@"; do
        value=$(sed -n "s/^$name = //p" "$log")
        if echo "$value" | grep -qE '^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'; then
            echo "$name = $value" | tee -a "$figures"
        else
            fail "$deck printed no number for $name, see $log"
        fi
    done
}

# read back one figure
figure() {
    sed -n "s/^$1 = //p" "$figures"
}

# print a ratio of two figures, when both exist
ratio() {
    top=$(figure "$2")
    bottom=$(figure "$3")
    if [ -n "$top" ] && [ -n "$bottom" ]; then
        awk -v name="$1" -v top="$top" -v bottom="$bottom" 'BEGIN { printf "%s = %.4f\n", name, top / bottom }'
    else
        fail "no ratio $1, because $2 or $3 is missing"
    fi
}

# saturation current of the hvt pfet
for models in combined discrete; do
    run "pfet_hvt_idsat_${models}_tt.sp" "idsat_${models}_tt_1v80_25c_ua"
    run "pfet_hvt_idsat_${models}_ss.sp" "idsat_${models}_ss_1v44_n40c_ua" "idsat_${models}_ss_1v80_25c_ua"
done

# ss over tt, at the corners' own bias and at 1.8 V and 25 C
for models in combined discrete; do
    ratio "idsat_ratio_${models}_ss_n40C_1v44_over_tt_025C_1v80" "idsat_${models}_ss_1v44_n40c_ua" "idsat_${models}_tt_1v80_25c_ua"
    ratio "idsat_ratio_${models}_ss_over_tt_at_1v80_25c" "idsat_${models}_ss_1v80_25c_ua" "idsat_${models}_tt_1v80_25c_ua"
done

# hdll inv_1 at index (4, 7) of cell_rise
run hdll_inv_1_ss_rise.sp inv_1_ss_rise_delay_with_sa_sb_sd_ns inv_1_ss_rise_delay_without_sa_sb_sd_ns

if [ "$failed" -ne 0 ]; then
    echo "review figures: failed" >&2
    exit 1
fi
echo "review figures: all measured" >&2
