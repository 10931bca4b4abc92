#!/usr/bin/env bash
# The runs behind the datasheet's plots, outside CI: logs, copied model tables and the waveform in
# build/datasheet. Each bench's run folder is shared by its corners, so the runs go one at a time.
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/terneg.toml
out=build/datasheet
mkdir -p "$out"

# NBL LEVEL AGAINST SUPPLY
# The step rows hold at 1.8 V and miss below 1.35 V, so this run's exit status is not used. The plot
# script fails unless every supply printed its levels.
signoff sim "$config" nbl_trim --corner tt --samples 0 --at vdd=1.2,1.35,1.5,1.65,1.8,1.95 > "$out/nbl_trim_tt.log" 2>&1 || true

# MODEL TABLES
# signoff sim judges every row at the corner it is given, so the grid row, held at tt only, can
# miss at ss or sf; a run counts if the bench printed its figures.
for corner in tt ss sf; do
    signoff sim "$config" model --corner "$corner" --samples 0 > "$out/model_$corner.log" 2>&1 \
        || grep -q "^model $corner: " "$out/model_$corner.log"
    cp "build/signoff/terneg.sim.model/spec/model/$corner/p_fail_table.json" "$out/model_$corner.json"
done

# WRITE MARGIN WITH AND WITHOUT THE ASSIST AT SF
# The assist-off deck is written beside the runs and listed in a copy of the configuration.
python3 scripts/gen_benches.py --datasheet --out "$out"
{ cat "$config"; printf '\n[[bench]]\nname = "write_margin_off"\ndeck = "%s/write_margin_off.sp"\n' "$out"; } > "$out/terneg_datasheet.toml"
signoff sim "$out/terneg_datasheet.toml" write_margin_off --corner sf --samples 0 --out build/signoff/terneg.datasheet.margin_off > "$out/write_margin_off_sf.log" 2>&1
signoff sim "$config" write_margin --corner sf --samples 0 > "$out/write_margin_sf.log" 2>&1

# WRITE WAVEFORM AT SS
signoff sim "$config" nbl_trim --corner ss --samples 0 > "$out/nbl_trim_ss.log" 2>&1
python3 scripts/datasheet_plots.py waveform-run

python3 scripts/datasheet_plots.py plots
