# ---------------------------------------------------------------------------
# Makefile   Build, test and sign off ligand-timing
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/octd_comparator.toml
SOURCES := $(shell find ligand_timing -name '*.py')

.PHONY: all install build views test pytest signoff guard-ring sizes clean

all: install views

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
build: build/.stamp

build/.stamp: $(SOURCES)
	$(PYTHON) -m ligand_timing.build --gds build/gds --spice build/netlist
	touch $@

# The committed SPICE views are refreshed only here, so that signoff's
# rebuilt check compares them with a fresh build.
views: build
	mkdir -p netlist
	cp build/netlist/*.spice netlist/

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q

signoff: build
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Own checks
# ---------------------------------------------------------------------------
guard-ring: build
	$(PYTHON) -m ligand_timing.checks.guard_ring build/gds/*.gds

sizes:
	$(PYTHON) -m ligand_timing.checks.device_sizes

clean:
	rm -rf build
