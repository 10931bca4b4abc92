PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables netlists benches build generated-clean function signoff test clean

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

# The committed outputs must be what their generators write now.
generated-clean: tables build
	git diff --exit-code -- scripts/tables spice bench

# MAIN JOB: the whole macro writes and reads the pattern at the typical corner
function: build
	signoff sim signoff/terneg.toml function --corner tt

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
