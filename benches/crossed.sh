#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossed.sh  block benches at the crossed corners, by hand
# ---------------------------------------------------------------------------
# Usage: benches/crossed.sh [JOBS]   (from the project root, writes build/crossed/)
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
export PDK=ihp-sg13g2
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
out=build/crossed
rm -rf "$out"
mkdir -p "$out"

# name     mos     res      cap      vdd   temp
cases="
ss_hv_cold mos_ss  res_wcs  cap_wcs  1.26  -20
ff_lv_hot  mos_ff  res_bcs  cap_bcs  1.14  85
ss_rc_fast mos_ss  res_bcs  cap_bcs  1.14  -20
ff_rc_slow mos_ff  res_wcs  cap_wcs  1.26  85
"

# deck      parameters      post
decks="
lna_block   -               -
tia_block   -               -
bias_block  -               -
ring        fclk=3.0e9      -
gain        flo=300e6       gain
"

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
while read -r name mos res cap vdd temp; do
    [ -n "$name" ] || continue
    while read -r deck params post; do
        [ -n "$deck" ] || continue
        run=$out/$deck-$name
        mkdir -p "$run"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
        echo "set num_threads=1" >> "$run/.spiceinit"
        {
            head -n 1 "benches/$deck.sp"
            echo ".lib $models/cornerMOSlv.lib $mos"
            echo ".lib $models/cornerRES.lib $res"
            echo ".lib $models/cornerCAP.lib $cap"
            echo ".temp $temp"
            echo ".param vdd = $vdd"
            tail -n +2 "benches/$deck.sp" \
                | grep -v '^\.include corner_' \
                | grep -v '^\.param vdd *=' \
                | sed "s#^\.include chain.spice#.include $PWD/$run/chain.spice#; s#\.\./cells/#$PWD/cells/#"
        } > "$run/run.sp"
        sed "s#\.\./cells/#$PWD/cells/#" benches/chain.spice > "$run/chain.spice"
        if [ "$params" != "-" ]; then
            for pair in ${params//,/ }; do
                sed -i "s#^\.param ${pair%%=*} *=.*#.param ${pair%%=*} = ${pair#*=}#" "$run/run.sp"
            done
        fi
        echo "$run $post ${params//,/ } vdd=$vdd temp=$temp"
    done <<< "$decks"
done <<< "$cases" > "$out/runs.txt"

# ---------------------------------------------------------------------------
# Simulation, one thread a run
# ---------------------------------------------------------------------------
run_one() {
    local run=$1 post=$2
    shift 2
    (cd "$run" && ngspice -b run.sp > run.log 2>&1) || echo "ERROR: ngspice failed in $run" >> "$run/run.log"
    if [ "$post" != "-" ]; then
        env $(printf 'SIGNOFF_%s ' "${@^^}") SIGNOFF_DIR="$run" \
            python3 -m pocmix.post "$post" >> "$run/run.log" 2>&1 || echo "ERROR: post failed in $run" >> "$run/run.log"
    fi
}
export -f run_one
xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
for log in "$out"/*/run.log; do
    echo "== $(basename "$(dirname "$log")")"
    grep -E '^[a-z_0-9]+ += |ERROR' "$log" || echo "ERROR: no figure printed"
done | tee "$out/figures.txt"
