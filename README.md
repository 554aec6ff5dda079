# ligand-timing

ligand-timing is a Python library of gdstk layout generators for low-power
time-domain cells on SKY130. Every cell generator draws its GDS and writes the
SPICE subcircuit that the layout must match, from one list of devices. The
first block is the offset-calibrated time-domain comparator of the reference
paper: two voltage-controlled delay lines of nMOS- and pMOS-starved inverters,
trimmed by inversion-mode pMOS varactors, and a binary phase detector, at
1.0 V and a 52 kHz clock. The cells drawn so far are listed in
`signoff/octd_comparator.toml`, and what is not built or not met yet is listed
in `signoff/pending`.

The comparator block `octd_comparator` holds the line pair and the phase
detector in one ring (`doc/comparator.rst`). Its power, decision, step, trim
and noise benches (`benches/`) run on the extracted block at tt, ss and ff in
`signoff run`, and all but the noise bench at three corner crossings, where
rows of the project's own judge them. A row missed at a crossing is a stretch
row there and a `crossings:` case of the pending list, so the run ends in
`SIGNOFF PASS` while those cases stand.

The cells of a line abut as rows and share the edges of their guard rings,
and the two lines of `line_pair` are mirrored about the axis that carries the
clock and the inputs. `ligand_timing/floorplan.py` places every device and
track of a stage, and `python3 -m ligand_timing.density` (`make floorplan`)
prints the area and gate density of every cell (`doc/floorplan.txt`).

`python3 -m ligand_timing.datasheet --run build/signoff/octd_comparator`
writes the block's datasheet (`doc/datasheet.rst`) with its tables and plots
(`doc/datasheet/`) from a finished sign-off run and `build/gds`.

## Use

On a fresh machine of the chip kind (Magic, Netgen, KLayout, ngspice and the
sky130A kit under `$PDK_ROOT`):

    make          # installs the Python dependencies, builds build/gds and netlist/
    make test     # pytest, then signoff run signoff/octd_comparator.toml, then signoff/pending

`make test` needs the machine's `signoff` command, which is the project's
sign-off: it runs the kit's DRC, Magic extraction, netgen LVS and the benches
on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

The committed SPICE views in `netlist/` are refreshed by `make` (`make views`);
`make test` builds into `build/` only, so that signoff's rebuilt check finds a
generator change whose views were not committed.

The LEF abstract of the block, `lef/octd_comparator.lef`, is written from
the same generators by `make lef`, and `tests/test_lef.py` fails while the
committed file differs from a fresh one. Its pin shapes are cut out of the
obstructions, which cover every other piece of li1, met1 and met2.

## Model and sizing

The delay model of the reference paper (eqs. 1 to 8) is in
`ligand_timing/model/delay.py`. Its parameters come from a characterisation
of one stage at tt, ss and ff with the extracted wiring of `delay_line`, and
its figures are held to the extracted `line_pair` within 10 %:

    make characterise   # rewrites ligand_timing/model/characterisation.json
    make compare        # rewrites doc/model_vs_ngspice.csv, after make crossings
    make systematic     # rewrites doc/systematic_offset.csv, the pair without mismatch

    python3 -m ligand_timing.model.noise            # rewrites doc/noise_densities.csv from .noise, exits 1 on the listed ss pfet miss
    python3 -m ligand_timing.model.noise --sources  # the noise bench's source densities
    python3 -m ligand_timing.model.noise --bench build/signoff/octd_comparator   # doc/noise_bench.csv

The characterisation also covers sf and fs at 0, 37 and 70 C, which it reads
from `signoff/crossings.toml`, and `make compare` takes the step bench at
those corners from the crossing runs below.

## Corner crossings

`make crossings` runs the power, decision and step benches at the 32 corner
crossings of `signoff/crossings.toml` (five process corners at 0 and 70 C and
0.95, 1.0 and 1.05 V, and sf and fs at 37 C), then the trim bench with 10
samples at the six worst, and rewrites `doc/crossings_benches.csv` and
`doc/crossings_trim.csv`. It takes about 16 minutes on 5 cores (`JOBS=5`) and
is not part of `make test`. The study and its mechanism are in
`doc/crossings.rst`, and every crossing that misses a row is a `crossings:` row
of `signoff/pending`.

`make crossings-low-step` runs the trim bench with 40 samples at the 15
crossings whose step is under 1.4 mV (the rows `range_low_step` and
`range_low_step_missed` of `signoff/crossings.toml`) and rewrites
`doc/crossings_trim_low_step.csv`. `make attempt-low-step SET=NAME` draws a
size set and runs the trim bench with 20 samples at ff and the cold low-step
crossings (`doc/attempts/NAME_trim_low_step.csv`).

    make attempt SET=NAME        # one size set at tt, ss, ff and every crossing, doc/attempts/NAME_benches.csv
    make attempt-trim SET=NAME   # after it, the trim bench at tt, ss, ff and the six worst crossings

An attempt draws the set of `ligand_timing/model/sets.py` into
`build/attempts/NAME/` and leaves the drawn views alone (about 5 minutes on
6 cores for `make attempt`). The rounds are in `doc/sizing.rst`, section 9.

The device sizes that every cell draws are in `ligand_timing/sizing.json`,
written by `python3 -m ligand_timing.model.sets NAME` from a set of the offset
sizing study (`python3 -m ligand_timing.model.study`, about ten minutes a set
on seven cores). The study and its results are described in `doc/sizing.rst`.
