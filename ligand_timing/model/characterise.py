# ---------------------------------------------------------------------------
# characterise.py   Stage parameters of the delay model per corner
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import netlist
from ..corners import corners, model_library
from .delay import Stage, checked, gain, line_delay, tdp, tsp

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "characterise"
OUTPUT = Path(__file__).with_name("characterisation.json")
CROSSINGS = ROOT / "signoff" / "crossings.toml"
COMMAND = "python3 -m ligand_timing.model.characterise"
CELLS = ("starved_inverter_n", "starved_inverter_p")

# A line deck ran past a guard of 150 s while other simulations shared the
# machine, so the guard is set well above a quiet run.
STAGES         = 7
SAMPLES        = 40
VARACTOR_SIGMA = 0.05       # the paper's spread of the varactor capacitance
RUN_LIMIT      = 600        # s for one ngspice run
MISMATCH       = {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"}
SKEWED         = ("sf_0c_1v00", "sf_37c_1v00", "sf_70c_1v00", "fs_0c_1v00", "fs_37c_1v00", "fs_70c_1v00")

FAILURE = re.compile(r"error|fatal|abort|failed|not positive|no such|not available|could not|"
                     r"singular|too small|not found|interrupted", re.IGNORECASE)
# the chain and line decks stop their transient on purpose once the last stage switched
STOPPED = ("chain", "line")
EXPECTED_STOP = re.compile(r"^\s*tran simulation interrupted\s*$")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^([np])(\d+)$")
VARACTOR_SAMPLE = re.compile(r"^(on|off)(\d+)$")
PROBE = re.compile(r"@m\.((?:x\w+\.)*)x(\w+)\.m(sky130_fd_pr__\w+)\[(\w+)\]", re.IGNORECASE)
STAGE_NET = re.compile(r"^(mid|st)([1-9]\d*)(?:__\S*)?$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

EXPECTED = {
    "operating_point": ("idn", "gmn", "idp", "gmp", "cell_n", "cell_p", "tail", "head"),
    "varactor":        ("cvar_on", "cvar_off", "v_on", "v_off"),
    "chain":           ("tsn", "tsp", "tdn", "tdp", "tdp0", "tstage", "gain", "gain_n", "gain_p", "gain_p0",
                        "q_mid", "q_out", "q_out0", "q_var", "q_var0"),
    "line":            ("td0", "td1", "td7", "gain0", "gain7"),
}


class CharacterisationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Views of the cells
# ---------------------------------------------------------------------------
def varactor_subckt():
    """The bank's first trimmable varactor as a two-terminal subcircuit."""
    from ..cells import varactor_bank
    bank = varactor_bank.build()
    trimmed = [d for d in bank.devices if d.drain == d.source and d.drain != "vdd"]
    if not trimmed:
        raise CharacterisationError("the varactor bank holds no trimmable varactor")
    device = trimmed[0]
    text = (".subckt varactor g a vdd\n"
            f"XV a g a vdd {device.model} W={netlist.um(device.w)} L={netlist.um(device.l)}\n"
            ".ends varactor\n")
    return text, device


def cell_devices(path):
    """Device name to (model, W um, L um) from a SPICE view."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^X(\S+)\s+(?:\S+\s+){4}(\S+)\s+W=(\S+)\s+L=(\S+)", line, re.IGNORECASE)
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


# ---------------------------------------------------------------------------
# Extracted wiring
# ---------------------------------------------------------------------------
def spice_number(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise CharacterisationError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wiring(path):
    """Mean capacitance of the C elements on mid1..mid7 and st1..st7 (F)."""
    logical = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            logical.append(line)

    totals = {f"{kind}{index}": 0.0 for kind in ("mid", "st") for index in range(1, STAGES + 1)}
    for line in logical:
        tokens = line.split()
        if tokens[0][0] not in "cC" or len(tokens) < 4:
            continue
        value = spice_number(tokens[3].split("=")[-1])
        seen = set()
        for node in tokens[1:3]:
            match = STAGE_NET.match(node)
            if match:
                seen.add(f"{match.group(1).lower()}{match.group(2)}")
        # a capacitor between two pieces of one net adds nothing to it
        if len(seen) == 1 and all(STAGE_NET.match(node) for node in tokens[1:3]):
            continue
        for net in seen & set(totals):
            totals[net] += value

    empty = sorted(net for net, value in totals.items() if value <= 0)
    if empty:
        raise CharacterisationError(f"{path}: no capacitance on {', '.join(empty)}")
    mid = statistics.mean(totals[f"mid{index}"] for index in range(1, STAGES + 1))
    st = statistics.mean(totals[f"st{index}"] for index in range(1, STAGES + 1))
    return mid, st, totals


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def header(corner, section, vdd, temp, library):
    return (f"* {corner} corner, written by the characterisation script\n"
            f".lib \"{library}\" {section}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            + "".join(f".include \"{cell}.spice\"\n" for cell in CELLS))


def finger_probes(text, names):
    """Writes a probe of a device drawn in fingers as the sum of its fingers."""
    names = {name.lower() for name in names}

    def expanded(match):
        path, device, model, quantity = match.groups()
        if device.lower() in names:
            return match.group(0)
        parts = sorted((name for name in names if re.fullmatch(rf"{re.escape(device.lower())}_\d+", name)),
                       key=lambda name: int(name.rsplit("_", 1)[1]))
        if not parts:
            raise CharacterisationError(f"no device {device} in the cells' views")
        return "(" + " + ".join(f"@m.{path}x{part}.m{model}[{quantity}]" for part in parts) + ")"

    return PROBE.sub(expanded, text)


def run_deck(deck, head, views, varactor):
    """Runs one deck in a folder of its own and returns the printed values."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacterisationError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="characterise_") as folder:
        work = Path(folder)
        names = [name for cell in CELLS for name in cell_devices(Path(views) / f"{cell}.spice")] + ["V"]
        (work / f"{deck}.sp").write_text(finger_probes((DECKS / f"{deck}.sp").read_text(), names))
        for cell in CELLS:
            shutil.copy(Path(views) / f"{cell}.spice", work / f"{cell}.spice")
        (work / "header.spice").write_text(head + varactor)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", f"{deck}.sp"], cwd=work, env=env,
                                    capture_output=True, text=True, timeout=RUN_LIMIT)
        except subprocess.TimeoutExpired:
            raise CharacterisationError(f"{deck}: ngspice ran longer than {RUN_LIMIT} s") from None
    output = result.stdout + result.stderr
    problems = [line.strip() for line in output.splitlines()
                if FAILURE.search(line) and not (deck in STOPPED and EXPECTED_STOP.match(line))]
    if result.returncode != 0:
        problems.append(f"ngspice exited {result.returncode}")
    if problems:
        raise CharacterisationError(f"{deck}: " + "; ".join(problems[:6]))
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in EXPECTED.get(deck, ()) if name not in values]
    if missing:
        raise CharacterisationError(f"{deck}: ngspice printed no {', '.join(missing)}")
    for name in EXPECTED.get(deck, ()):
        if not math.isfinite(values[name]):
            raise CharacterisationError(f"{deck}: {name} is not finite")
    return values


def numbered(values, pattern, kinds, what):
    """Samples 1 to SAMPLES of each kind, by number; raises where one is missing."""
    found = {kind: {} for kind in kinds}
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            found[match.group(1)][int(match.group(2))] = value
    for kind, samples in found.items():
        if sorted(samples) != list(range(1, SAMPLES + 1)):
            raise CharacterisationError(what(kind, len(samples)))
    return found


def mismatch_samples(values):
    currents = numbered(values, SAMPLE, ("n", "p"),
                        lambda kind, count: f"mismatch: {count} of {SAMPLES} M0{kind} currents were printed")
    for kind, found in currents.items():
        if min(found.values()) <= 0:
            raise CharacterisationError(f"mismatch: a M0{kind} current is not positive")
    return [currents["n"][k] for k in sorted(currents["n"])], [currents["p"][k] for k in sorted(currents["p"])]


def varactor_samples(values):
    """Relative spread of the varactor's switched capacitance, Cvar(1) - Cvar(0)."""
    charges = numbered(values, VARACTOR_SAMPLE, ("on", "off"),
                       lambda kind, count: f"varactor_mismatch: {count} of {SAMPLES} {kind} charges were printed")
    switched = [charges["on"][k] - charges["off"][k] for k in range(1, SAMPLES + 1)]
    if min(switched) <= 0:
        raise CharacterisationError("varactor_mismatch: a varactor holds no more charge at bit 1 than at bit 0")
    return statistics.stdev(switched) / statistics.mean(switched)


# ---------------------------------------------------------------------------
# Parameters from the measurements
# ---------------------------------------------------------------------------
def require(condition, corner, text):
    if not condition:
        raise CharacterisationError(f"{corner}: {text}")


def parameters(corner, vdd, temp, op, var, chain, line, mismatch, varactor_spread, extra, device):
    half = vdd / 2

    # sanity of what was read
    require(abs(op["idn"] / op["cell_n"] - 1) < 0.02, corner, "M0n current differs from the CSIn current")
    require(abs(op["idp"] / op["cell_p"] - 1) < 0.02, corner, "M0p current differs from the CSIp current")
    require(abs(var["v_on"] - half) < 1e-3 and abs(var["v_off"] - half) < 1e-3, corner,
            "the varactor ramp did not reach vdd/2")
    require(var["cvar_on"] > var["cvar_off"] > 0, corner, "cvar_on must exceed cvar_off, both positive")
    for name in ("tsn", "tsp", "tdn", "tdp", "tdp0", "q_mid", "q_out", "q_out0", "gain", "gain_n", "gain_p"):
        require(chain[name] > 0, corner, f"{name} = {chain[name]} is not positive")
    require(chain["gain_p"] > chain["gain_p0"], corner, "a cleared bit did not lower the Idp part of the gain")

    # loads of the schematic chain
    cl1 = chain["q_mid"] / half
    cl2 = chain["q_out"] / half - var["cvar_on"]
    require(cl2 > 0, corner, "the varactor share exceeds the CSIp load")
    nu_n = chain["tsn"] * op["idn"] / cl1
    nu_p = chain["tsp"] * op["idp"] / (cl2 + var["cvar_on"])

    # delay each starving current sets, from its bias moved alone
    gm_id_n, gm_id_p = op["gmn"] / op["idn"], op["gmp"] / op["idp"]
    kappa_n = chain["gain_n"] / (gm_id_n * chain["tdn"])
    kappa_p = chain["gain_p"] / (gm_id_p * chain["tdp"])
    kappa_v = (chain["gain_p"] - chain["gain_p0"]) / (gm_id_p * (chain["tdp"] - chain["tdp0"]))

    idn_samples, idp_samples = mismatch
    sigma_idn = statistics.stdev(idn_samples) / statistics.mean(idn_samples)
    sigma_idp = statistics.stdev(idp_samples) / statistics.mean(idp_samples)

    # wiring of the extracted line, where given
    wire_mid, wire_st = extra
    cl1_line, cl2_line = cl1 + wire_mid, cl2 + wire_st
    share = var["cvar_on"] / (cl2_line + var["cvar_on"])

    stage = checked(Stage(
        vdd=vdd, idn=op["idn"], idp=op["idp"],
        gm_id_n=gm_id_n, gm_id_p=gm_id_p,
        cl1=cl1_line, cl2=cl2_line, cvar_on=var["cvar_on"], cvar_off=var["cvar_off"],
        nu_n=nu_n, nu_p=nu_p,
        eta_n=chain["tdn"] / chain["tsn"] - 1, eta_p=chain["tdp"] / chain["tsp"] - 1,
        eta_v=(chain["tdp"] - chain["tdp0"]) * op["idp"] / (nu_p * (var["cvar_on"] - var["cvar_off"])) - 1,
        sigma_tdn=sigma_idn, sigma_tdp=math.sqrt(sigma_idp ** 2 + (VARACTOR_SIGMA * share) ** 2),
        N=STAGES, sigma_cvar=VARACTOR_SIGMA, var_w=device.w * 1e-9, var_l=device.l * 1e-9, temp=temp,
        kappa_n=kappa_n, kappa_p=kappa_p, kappa_v=kappa_v))

    # the model against the chain it came from, without wiring
    schematic = Stage(**{**stage.__dict__, "cl1": cl1, "cl2": cl2})
    step_model = tdp(schematic, 1) - tdp(schematic, 0)
    gain_model = gm_id_n * kappa_n * chain["tdn"] + gm_id_p * kappa_p * chain["tdp"]
    checks = {
        "tdp_bit0_ns":        {"chain": chain["tdp0"] * 1e9, "model": tdp(schematic, 0) * 1e9},
        "stage_step_ns":      {"chain": (chain["tdp"] - chain["tdp0"]) * 1e9, "model": step_model * 1e9},
        "stage_gain_ns_mv":   {"chain": chain["gain"] * 1e6, "model": gain_model * 1e6},
        "cvar_on_in_chain_ff":  {"chain": chain["q_var"] / half * 1e15, "model": var["cvar_on"] * 1e15},
        "cvar_off_in_chain_ff": {"chain": chain["q_var0"] / half * 1e15, "model": var["cvar_off"] * 1e15},
        "cl2_bit0_ff":        {"chain": (chain["q_out0"] / half - var["cvar_off"]) * 1e15, "model": cl2 * 1e15},
        "tsp_bit1_ns":        {"chain": chain["tsp"] * 1e9, "model": tsp(schematic, 1) * 1e9},
        "line_x0_ns":         {"chain": line["td0"] * 1e9, "model": line_delay(schematic, 0) * 1e9},
        "line_x7_ns":         {"chain": line["td7"] * 1e9, "model": line_delay(schematic, 7) * 1e9},
        "gain_x0_ns_mv":      {"chain": line["gain0"] * 1e6, "model": gain(schematic, 0) * 1e6},
        "gain_x7_ns_mv":      {"chain": line["gain7"] * 1e6, "model": gain(schematic, 7) * 1e6},
        "step_x0_mv":         {"chain": (line["td0"] - line["td1"]) / line["gain0"] * 1e3,
                               "model": (line_delay(schematic, 0) - line_delay(schematic, 1))
                               / gain(schematic, 0) * 1e3},
        "shift_x7_mv":        {"chain": (line["td0"] - line["td7"]) / line["gain7"] * 1e3,
                               "model": (line_delay(schematic, 0) - line_delay(schematic, 7))
                               / gain(schematic, 7) * 1e3},
    }
    for entry in checks.values():
        entry["error"] = entry["model"] / entry["chain"] - 1

    measured = {
        "tail_v": op["tail"], "head_v": op["head"],
        "tsn_s": chain["tsn"], "tsp_s": chain["tsp"], "tdn_s": chain["tdn"], "tdp_s": chain["tdp"],
        "tdp_bit0_s": chain["tdp0"], "stage_s": chain["tstage"], "stage_gain_s_per_v": chain["gain"],
        "stage_gain_n_s_per_v": chain["gain_n"], "stage_gain_p_s_per_v": chain["gain_p"],
        "stage_gain_p_bit0_s_per_v": chain["gain_p0"],
        "stage_unset_share": 1 - (kappa_n * chain["tdn"] + kappa_p * chain["tdp"]) / chain["tstage"],
        "cl1_chain_f": cl1, "cl2_chain_f": cl2,
        "sigma_idn": sigma_idn, "sigma_idp": sigma_idp, "sigma_cvar_kit": varactor_spread,
        "idn_samples_a": idn_samples, "idp_samples_a": idp_samples,
    }
    return stage, measured, checks


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------
def corner_table(names, crossings=CROSSINGS):
    """Process, vdd and temp of each name, from the locked limits or else
    from the crossing study's corners."""
    table = corners()
    wanted = [name for name in names if name not in table]
    if wanted:
        if not Path(crossings).is_file():
            raise CharacterisationError(f"no {shown(crossings)} for the corners {', '.join(wanted)}")
        try:
            crossing = corners(crossings)
        except (ValueError, KeyError, OSError) as error:
            raise CharacterisationError(f"{shown(crossings)}: {error}") from None
        unknown = [name for name in wanted if name not in crossing]
        if unknown:
            raise CharacterisationError(f"unknown corner {', '.join(unknown)}")
        table.update({name: crossing[name] for name in wanted})
    return {name: table[name] for name in names}


def characterise(names=None, views=ROOT / "build" / "netlist", extracted=None, jobs=2):
    names = names or [*corners(), *SKEWED]
    table = corner_table(names)
    for cell in CELLS:
        if not (Path(views) / f"{cell}.spice").is_file():
            raise CharacterisationError(f"no SPICE view {Path(views) / cell}.spice; build the cells first")
    library = model_library()
    varactor, device = varactor_subckt()

    extra, totals = (0.0, 0.0), None
    if extracted:
        wire_mid, wire_st, totals = wiring(extracted)
        extra = (wire_mid, wire_st)

    runs = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for corner in names:
            process, vdd, temp = table[corner]
            nominal = header(corner, process, vdd, temp, library)
            spread = header(corner, MISMATCH.get(process, f"{process}_mm"), vdd, temp, library)
            for deck, head in (("line", nominal), ("chain", nominal), ("mismatch", spread),
                               ("varactor_mismatch", spread), ("operating_point", nominal),
                               ("varactor", nominal)):
                runs[corner, deck] = pool.submit(run_deck, deck, head, views, varactor)
        results = {}
        for (corner, deck), future in runs.items():
            try:
                results[corner, deck] = future.result()
            except CharacterisationError as error:
                raise CharacterisationError(f"{corner}: {error}") from None

    output = {}
    for corner in names:
        process, vdd, temp = table[corner]
        stage, measured, checks = parameters(
            corner, vdd, temp, results[corner, "operating_point"], results[corner, "varactor"],
            results[corner, "chain"], results[corner, "line"], mismatch_samples(results[corner, "mismatch"]),
            varactor_samples(results[corner, "varactor_mismatch"]), extra, device)
        output[corner] = {
            "process": process, "vdd": vdd, "temp": temp,
            "parameters": stage.__dict__.copy(),
            "measured": measured,
            "checks": checks,
        }

    devices = {}
    for cell in CELLS:
        for name, (model, w, l) in cell_devices(Path(views) / f"{cell}.spice").items():
            devices[f"{cell}.{name}"] = {"model": model, "w_um": w, "l_um": l}
    devices["varactor"] = {"model": device.model, "w_um": device.w / 1000, "l_um": device.l / 1000}

    if extracted:
        wiring_entry = {"used": True, "netlist": shown(extracted),
                        "cl1_added_f": extra[0], "cl2_added_f": extra[1], "nets_f": totals}
    else:
        wiring_entry = {"used": False, "note": "schematic chain only, no wiring capacitance added"}
    return {"devices": devices, "wiring": wiring_entry, "corners": output}


def shown(path):
    """The path as the command line should record it, relative to the project."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def report(data):
    print(f"{'corner':<12}{'idn nA':>8}{'idp nA':>8}{'gm/Id n':>9}{'gm/Id p':>9}{'cl1 fF':>8}{'cl2 fF':>8}"
          f"{'von fF':>8}{'voff fF':>8}{'nu_n':>7}{'nu_p':>7}{'eta_n':>7}{'eta_p':>7}{'s_tdn':>7}{'s_tdp':>7}"
          f"{'k_n':>7}{'k_p':>7}{'k_v':>7}{'s_var':>7}")
    for corner, entry in data["corners"].items():
        p = entry["parameters"]
        print(f"{corner:<12}{p['idn'] * 1e9:>8.1f}{p['idp'] * 1e9:>8.1f}{p['gm_id_n']:>9.2f}{p['gm_id_p']:>9.2f}"
              f"{p['cl1'] * 1e15:>8.2f}{p['cl2'] * 1e15:>8.2f}{p['cvar_on'] * 1e15:>8.2f}"
              f"{p['cvar_off'] * 1e15:>8.2f}{p['nu_n']:>7.3f}{p['nu_p']:>7.3f}{p['eta_n']:>7.3f}"
              f"{p['eta_p']:>7.3f}{p['sigma_tdn']:>7.3f}{p['sigma_tdp']:>7.3f}"
              f"{p['kappa_n']:>7.3f}{p['kappa_p']:>7.3f}{p['kappa_v']:>7.3f}{entry['measured']['sigma_cvar_kit']:>7.4f}")
    for corner, entry in data["corners"].items():
        for name, check in entry["checks"].items():
            print(f"check {corner:<11} {name:<22} chain {check['chain']:>9.3f}  model {check['model']:>9.3f}"
                  f"  {100 * check['error']:+6.1f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one delay stage at each corner.")
    parser.add_argument("--corner", action="append",
                        help="a corner to run (default the locked corners and the skewed crossings)")
    parser.add_argument("--views", default="build/netlist", help="folder of the cells' SPICE views")
    parser.add_argument("--extracted", help="flat extracted delay_line netlist whose stage wiring is added")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)

    views = Path(args.views)
    if not views.is_absolute():
        views = ROOT / views
    try:
        data = characterise(args.corner, views, args.extracted, args.jobs)
    except CharacterisationError as error:
        print(f"characterise: FAIL {error}", file=sys.stderr)
        return 1

    command = COMMAND
    if args.corner:
        command += "".join(f" --corner {name}" for name in args.corner)
    if args.views != "build/netlist":
        command += f" --views {shown(args.views)}"
    if args.extracted:
        command += f" --extracted {shown(args.extracted)}"
    document = {
        "generated": f"by ligand_timing/model/characterise.py with '{command}'; rerun it, do not edit",
        "units": "SI (A, F, s, V); checks in ns, fF and ns/mV, error is model over chain less 1",
        **data,
    }
    Path(args.output).write_text(json.dumps(document, indent=2) + "\n")
    report(data)
    print(f"characterise: wrote {shown(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
