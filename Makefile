PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: all views test check-layout signoff bench clean

all: views signoff

views:
	$(PYTHON) -m mazlay build

test: views
	@status=0; $(PYTHON) -m pytest -q tests || status=1; $(MAKE) --no-print-directory check-layout || status=1; exit $$status

check-layout: views
	$(PYTHON) -m mazlay check

signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

bench:
	$(PYTHON) -m mazlay build --times --output build/bench

clean:
	rm -rf build
