PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables netlists benches build generated-clean function energy-split signoff crossings datasheet assist-gain low-band test layout clean

all: build

# DEVICE TABLES
tables:
	$(PYTHON) scripts/sweep_devices.py

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/gen_array.py

benches:
	$(PYTHON) scripts/gen_benches.py

build: netlists benches

# LAYOUTS, written under build/ only
layout:
	$(PYTHON) scripts/layout/write_column.py
	$(PYTHON) scripts/layout/bitcell.py
	$(PYTHON) scripts/layout/array.py

# The committed outputs must be what their generators write now.
generated-clean: tables build
	git diff --exit-code -- scripts/tables spice bench

# MAIN JOB: the whole macro writes and reads the pattern at the typical corner
function: build layout
	signoff sim signoff/terneg.toml function --corner tt

# ENERGY SPLIT: the energy bench at tt with one supply per block and column control group
ENERGY_CONFIG ?= signoff/terneg.toml
energy-split: build layout
	$(PYTHON) scripts/energy_split.py --config $(ENERGY_CONFIG) --run

signoff: build layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS, outside CI: each block's shortest bench at the pairings no corner reaches
crossings: build layout
	scripts/run_crossings.sh

# DATASHEET PLOTS, outside CI: the runs behind doc/*.png (build/datasheet)
datasheet: build layout
	scripts/run_datasheet.sh

# WRITE VMIN AT 6 SIGMA, outside CI: the runs behind doc/write_level_supply.png (build/assist_gain)
assist-gain: build layout
	scripts/run_assist_gain.sh

# LOW-VOLTAGE BAND, outside CI: the upper table at its lowest supply (1.3 V), whose bit errors the
# datasheet quotes; CI holds the lower table at 1.05 V (function_low_band)
low-band: build layout
	signoff sim signoff/terneg.toml function_low_upper --corner ss,sf --at vdd=1.3 -j 2 \
		--out build/signoff/terneg.low_band_upper

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
