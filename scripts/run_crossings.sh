#!/usr/bin/env bash
# Each block's shortest bench once at every crossing corner of signoff/crossings/crossings.toml.
# One stream a bench, since a bench's run folder is shared by its corners; logs in build/crossings.
set -u
cd "$(dirname "$0")/.."
config=signoff/crossings/crossings.toml
corners="ss_high_cold ff_low_hot sf_low_hot ff_mim_high ss_mim_low"
benches="nbl_trim read_snm write_margin weak_cell access"
mkdir -p build/crossings
status=0

run_bench() {
    local bench=$1 failed=0
    for corner in $corners; do
        log=build/crossings/$bench.$corner.log
        echo "signoff sim $config $bench --corner $corner" > "$log"
        signoff sim "$config" "$bench" --corner "$corner" --samples 0 >> "$log" 2>&1 || failed=1
    done
    return $failed
}

pids=()
for bench in $benches; do
    run_bench "$bench" &
    pids+=($!)
done
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done

grep -h -E "^[a-z_]+ [a-z_]+: " build/crossings/*.log
exit $status
