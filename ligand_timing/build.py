# ---------------------------------------------------------------------------
# build.py   Writes every GDS and SPICE view
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

from . import netlist
from .cells import build_set


def build_all(gds_dir, spice_dir, names=None, sizes=None):
    gds_dir, spice_dir = Path(gds_dir), Path(spice_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)
    built = {}
    for name, cell in build_set(sizes).items():
        if names and name not in names:
            continue
        cell.write_gds(gds_dir / f"{name}.gds")
        netlist.write(cell, spice_dir / f"{name}.spice")
        built[name] = cell
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the GDS and SPICE views of every cell.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--spice", default="netlist")
    parser.add_argument("--set", help="a size set of ligand_timing/model/sets.py in place of sizing.json")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    sizes = None
    if args.set:
        from .model.sets import SETS, sizes_of
        if args.set not in SETS:
            parser.error(f"no size set {args.set}")
        sizes = sizes_of(args.set)
    for name in build_all(args.gds, args.spice, args.cells, sizes):
        print(f"built {name}")


if __name__ == "__main__":
    main()
