VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# the editable install points at the checkout it was made in, and signoff
# plants its faults in a copy, so the copy's own sources must come first
export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views test check-layout signoff $(RUNS) gmid size bench clean

all: views signoff

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

views: $(INSTALLED)
	$(PYTHON) -m mazlay build

test: views build/gmid/stamp
	@status=0; $(PYTHON) -m pytest -q tests || status=1; $(MAKE) --no-print-directory check-layout || status=1; exit $$status

check-layout: views
	$(PYTHON) -m mazlay check

signoff: $(RUNS)

$(RUNS): signoff-%: views
	signoff run signoff/$*.toml

gmid: build/gmid/stamp

KIT_MODELS := $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/*.spice)

# JOBS=2 on the command line caps the ngspice runs at a time
build/gmid/stamp: mazlay/sizing/gmid.py mazlay/ngspice.py mazlay/sky130/devices.py $(KIT_MODELS) | $(INSTALLED)
	$(PYTHON) -m mazlay gmid --output build/gmid $(if $(JOBS),--jobs $(JOBS))
	touch $@

size: build/gmid/stamp
	$(PYTHON) -m mazlay size --write --compare

bench: $(INSTALLED) build/gmid/stamp
	$(PYTHON) -m mazlay build --times --output build/bench
	$(PYTHON) -m mazlay gmid --bench --output build/gmid

clean:
	rm -rf build
