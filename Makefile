PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: all views test signoff bench clean

all: views signoff

views:
	$(PYTHON) -m mazlay build

test:
	$(PYTHON) -m pytest -q tests

signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

bench:
	$(PYTHON) -m mazlay build --times --output build/bench

clean:
	rm -rf build
