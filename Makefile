# ---------------------------------------------------------------------------
# Makefile   Build, test and sign off ligand-timing
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/octd_comparator.toml
SOURCES := $(shell find ligand_timing -name '*.py')

.PHONY: all install build views lef extract test pytest signoff crossings crossings-low-step attempt attempt-low-step attempt-trim guard-ring sizes characterise compare systematic floorplan clean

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

# tests/test_lef.py fails on a committed LEF that this target would change.
lef:
	$(PYTHON) -m ligand_timing.lef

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

# The trim bench with 40 samples at the crossings of the rows range_low_step
# and range_low_step_missed in signoff/crossings.toml.
LOW_STEP = $$($(PYTHON) -m ligand_timing.crossings corners --row range_low_step --row range_low_step_missed)

crossings-low-step: build
	-signoff sim signoff/crossings.toml trim --samples 40 -j $(JOBS) --out $(CROSSINGS)/trim_low_step \
	  --corner $(LOW_STEP)
	$(PYTHON) -m ligand_timing.crossings trim --trim $(CROSSINGS)/trim_low_step --trim-corners $(LOW_STEP) \
	  --trim-output doc/crossings_trim_low_step.csv --command "make crossings-low-step"

# A size set of ligand_timing/model/sets.py drawn in its own folder and run
# at the signed-off corners and every crossing. attempt-trim adds the trim
# bench after it, with 40 samples at tt, ss and ff and 10 at the six worst crossings
# of the drawn set.
SET        ?= tuned38
ATTEMPT    := build/attempts/$(SET)
DRAWN_WORST := fs_0c_0v95,fs_37c_1v00,fs_70c_0v95,sf_70c_1v05,ff_70c_1v05,sf_37c_1v00
ATTEMPT_TABLE = $(PYTHON) -m ligand_timing.crossings table --signed --voids --benches $(ATTEMPT)/benches

attempt:
	$(PYTHON) -m ligand_timing.build --set $(SET) --gds $(ATTEMPT)/gds --spice $(ATTEMPT)/netlist
	-signoff sim signoff/crossings.toml power decision step -D views=$(ATTEMPT) -j $(JOBS) \
	  --out $(ATTEMPT)/benches --corner tt,ss,ff,$$($(PYTHON) -m ligand_timing.crossings corners)
	mkdir -p doc/attempts
	$(ATTEMPT_TABLE) --output doc/attempts/$(SET)_benches.csv --command "make attempt SET=$(SET)"

attempt-trim:
	-signoff sim signoff/crossings.toml trim -D views=$(ATTEMPT) --samples 40 -j $(JOBS) \
	  --out $(ATTEMPT)/trim_signed --corner tt,ss,ff
	-signoff sim signoff/crossings.toml trim -D views=$(ATTEMPT) --samples 10 -j $(JOBS) \
	  --out $(ATTEMPT)/trim --corner $(DRAWN_WORST)
	$(ATTEMPT_TABLE) --output /dev/null --trim $(ATTEMPT)/trim --trim-corners $(DRAWN_WORST) \
	  --trim-output doc/attempts/$(SET)_trim.csv --command "make attempt-trim SET=$(SET)"
	$(ATTEMPT_TABLE) --output /dev/null --trim $(ATTEMPT)/trim_signed --trim-corners tt,ss,ff --trim-output doc/attempts/$(SET)_trim_signed.csv \
	  --command "make attempt-trim SET=$(SET)"

# A size set against the range at the cold low-step crossings: the trim
# bench with 20 samples there and at ff, where the step is largest.
LOW_STEP_ATTEMPT := ff,ff_0c_0v95,ff_0c_1v00,tt_0c_0v95

attempt-low-step:
	$(PYTHON) -m ligand_timing.build --set $(SET) --gds $(ATTEMPT)/gds --spice $(ATTEMPT)/netlist
	-signoff sim signoff/crossings.toml trim -D views=$(ATTEMPT) --samples 20 -j $(JOBS) \
	  --out $(ATTEMPT)/trim_low_step --corner $(LOW_STEP_ATTEMPT)
	mkdir -p doc/attempts
	$(PYTHON) -m ligand_timing.crossings trim --signed --trim $(ATTEMPT)/trim_low_step \
	  --trim-corners $(LOW_STEP_ATTEMPT) --trim-output doc/attempts/$(SET)_trim_low_step.csv \
	  --command "make attempt-low-step SET=$(SET)"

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
	$(PYTHON) -m ligand_timing.density > doc/floorplan.txt

clean:
	rm -rf build
