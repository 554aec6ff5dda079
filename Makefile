# ---------------------------------------------------------------------------
# Makefile   Build, test and sign off ligand-timing
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/octd_comparator.toml
SOURCES := $(shell find ligand_timing -name '*.py')

.PHONY: all install build views extract test pytest signoff crossings guard-ring sizes characterise compare systematic floorplan clean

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

extract: build/extracted/delay_line.spice build/extracted/line_pair.spice build/extracted/octd_comparator.spice

build/extracted/%.spice: build/.stamp
	signoff extract $(CONFIG) $*

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: pytest signoff

pytest: build extract
	$(PYTHON) -m pytest -q

signoff: build
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Corner crossings
# ---------------------------------------------------------------------------
# Outside make test and CI. signoff sim exits non-zero when a crossing misses
# a row, which is what the study is for, so its status is not taken; the
# table step fails instead on any figure that a run did not leave.
JOBS      ?= 4
CROSSINGS := build/crossings

crossings: build extract
	-signoff sim signoff/crossings.toml power decision step -j $(JOBS) --out $(CROSSINGS)/benches \
	  --corner $$($(PYTHON) -m ligand_timing.crossings corners)
	$(PYTHON) -m ligand_timing.crossings worst --benches $(CROSSINGS)/benches > $(CROSSINGS)/worst.txt
	-signoff sim signoff/crossings.toml trim --samples 10 -j $(JOBS) --out $(CROSSINGS)/trim \
	  --corner $$(cat $(CROSSINGS)/worst.txt)
	$(PYTHON) -m ligand_timing.crossings table --benches $(CROSSINGS)/benches --trim $(CROSSINGS)/trim \
	  --output doc/crossings_benches.csv --trim-output doc/crossings_trim.csv

# ---------------------------------------------------------------------------
# Own checks
# ---------------------------------------------------------------------------
guard-ring: build
	$(PYTHON) -m ligand_timing.checks.guard_ring build/gds/*.gds

sizes:
	$(PYTHON) -m ligand_timing.checks.device_sizes

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
# Both rewrite committed results from the extracted line.
characterise: build extract
	$(PYTHON) -m ligand_timing.model.characterise --extracted build/extracted/delay_line.spice

# compare takes the skewed corners' step bench from make crossings.
compare: extract
	$(PYTHON) -m ligand_timing.model.compare --output doc/model_vs_ngspice.csv

systematic: extract
	$(PYTHON) -m ligand_timing.model.systematic --output doc/systematic_offset.csv

floorplan:
	$(PYTHON) -m ligand_timing.floorplan > doc/floorplan.txt

clean:
	rm -rf build
