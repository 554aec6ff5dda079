# ---------------------------------------------------------------------------
# device_sizes.py   Operating point of every drawn size per corner
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ..corners import corners, model_library

RUN_LIMIT = 120
FAILURE = re.compile(r"fatal|error|aborted|not positive|could not find", re.IGNORECASE)


def sizes_of(cells):
    """Every (model, W nm, L nm) that the cells and their children draw."""
    found = set()

    def walk(cell):
        for device in cell.devices:
            found.add((device.model, device.w, device.l))
        for ref in cell.refs:
            walk(ref.cell)

    for cell in cells:
        walk(cell)
    return sorted(found)


def deck(sizes, corner, process, vdd, temp, library):
    lines = [f"* operating point of drawn sizes at {corner}",
             f".lib {library} {process}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vmid mid 0 {vdd / 2}"]
    for index, (model, w, l) in enumerate(sizes):
        wu, lu = w / 1000, l / 1000
        if "nfet" in model:
            lines.append(f"xon{index} vdd mid 0 0 {model} W={wu} L={lu}")
            lines.append(f"xoff{index} vdd 0 0 0 {model} W={wu} L={lu}")
        else:
            lines.append(f"xon{index} 0 mid vdd vdd {model} W={wu} L={lu}")
            lines.append(f"xoff{index} 0 vdd vdd vdd {model} W={wu} L={lu}")
    lines += [".control", "set num_threads=1", "op", "print i(vdd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(sizes, corner, process, vdd, temp):
    """Returns a list of failures; an empty list only when ngspice printed the supply current."""
    if not sizes:
        return [f"{corner}: no device size to run"]
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        return [f"{corner}: ngspice is not on PATH"]
    text = deck(sizes, corner, process, vdd, temp, model_library())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"sizes_{corner}.sp"
        path.write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True,
                                    cwd=folder, env=env, timeout=RUN_LIMIT)
        except subprocess.TimeoutExpired:
            return [f"{corner}: ngspice ran out of time"]
    output = result.stdout + result.stderr
    failures = [f"{corner}: {line.strip()}" for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 and not failures:
        failures.append(f"{corner}: ngspice exited {result.returncode}")
    if not re.search(r"i\(vdd\)\s*=\s*[-+0-9.eE]+", output):
        failures.append(f"{corner}: no operating point was printed")
    return failures


def check(sizes, names=None):
    table = corners()
    failures = [f"{name}: no such corner in the limits (known: {', '.join(table)})"
                for name in names or [] if name not in table]
    for corner, (process, vdd, temp) in table.items():
        if names and corner not in names:
            continue
        failures += run_corner(sizes, corner, process, vdd, temp)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of every drawn device size at each corner.")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    from ..cells import build_set
    sizes = sizes_of(build_set().values())
    failures = check(sizes, args.corner)
    for model, w, l in sizes:
        print(f"size {model} W={w / 1000} L={l / 1000}")
    for failure in failures:
        print(f"device_sizes: FAIL {failure}")
    print(f"device_sizes: {'FAIL' if failures else 'PASS'} {len(sizes)} sizes")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
