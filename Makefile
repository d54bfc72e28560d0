# guardtile: build every layout and netlist, then judge them with signoff.

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/cells.toml signoff/lna24.toml
export TIMEFORMAT := stage %R s wall, %U s user, %S s sys

.PHONY: all deps build rules signoff test pytest signoff-cells signoff-lna24 pending bench clean

all: deps build signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# every layout and netlist, then the project's own extraction of the cells that hold spirals
build:
	$(PYTHON) -m guardtile.build build
	$(PYTHON) -m guardtile.pex

# the own checks on every cell that build wrote, then every bench's current against the rating of the cell it drives
rules:
	$(PYTHON) -m guardtile.rules build
	$(PYTHON) -m guardtile.loads signoff/cells.toml

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the test command of the README, called by .ci/run
test: deps
	@echo "== build"; time $(MAKE) --no-print-directory build
	@echo "== rules"; time $(MAKE) --no-print-directory rules
	@echo "== pytest"; time $(MAKE) --no-print-directory pytest
	@echo "== signoff run signoff/cells.toml"; time $(MAKE) --no-print-directory signoff-cells
	@echo "== signoff run signoff/lna24.toml"; time $(MAKE) --no-print-directory signoff-lna24
	@$(MAKE) --no-print-directory pending

# pytest exits 5 when it collects nothing, which here means the suite was lost
pytest:
	@$(PYTHON) -m pytest -q -rx -p no:cacheprovider tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

signoff-cells:
	signoff run signoff/cells.toml

signoff-lna24:
	signoff run signoff/lna24.toml

pending:
	@echo "== open rows in signoff/pending"; cat signoff/pending

bench:
	taskset -c 0 $(PYTHON) -m guardtile.benchmark

clean:
	rm -rf build
