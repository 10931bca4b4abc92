#!/usr/bin/env bash
# The runs behind doc/write_level_supply.png, outside CI: the needed bitline level over 30 samples
# at sf, and the NBL level of codes 1 and 3 with the low-band table, two runs at a time. Logs and
# the record of each run (command, corner, start and end in UTC) go to build/assist_gain.
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/terneg.toml
out=build/assist_gain
supplies="0.9 0.95 1.0 1.1 1.2 1.3 1.4 1.5"
weak_supply=1.2
mkdir -p "$out"
: > "$out/runs.txt"
# Only this run's level logs go into the figures.
rm -f "$out"/nbl_low_band_sf_*.log "$out/figures.json"

record() {
    local log=$1
    shift
    local start
    start=$(date -u +%FT%TZ)
    "$@" > "$log" 2>&1
    echo "$* | start $start | end $(date -u +%FT%TZ)" >> "$out/runs.txt"
}

# NEEDED LEVEL
record "$out/write_level_sf.log" signoff sim "$config" write_level --corner sf --samples 30 -j 2 \
    --out build/signoff/terneg.assist_gain.write_level

# NBL LEVELS
pending=()
for supply in $supplies; do
    record "$out/nbl_low_band_sf_$supply.log" signoff sim "$config" nbl_low_band --corner sf --samples 0 \
        --at "vdd=$supply" --out "build/signoff/terneg.assist_gain.nbl_$supply" &
    pending+=($!)
    if [ ${#pending[@]} -eq 2 ]; then
        wait "${pending[@]}"
        pending=()
    fi
done
wait "${pending[@]}"

python3 scripts/assist_gain.py --samples build/signoff/terneg.assist_gain.write_level/spec/write_level \
    --levels "$out"/nbl_low_band_sf_*.log --weak-supply "$weak_supply" | tee "$out/figures.json"
