# ---------------------------------------------------------------------------
# line_pair.py   ngspice runner for the VCDL+ and VCDL- pair
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.varactor_bank import TRIMMED
from ..corners import corners, model_library

SEED_BASE   = 1000
WORKERS     = 4
GAIN_INPUT  = 0.002
CLOCK_DELAY = 10e-9
CLOCK_RISE  = 1e-9
# Largest internal time step of a transient. Each moves gain and step by
# under 1 % against a tenth of it, which tests/test_line_pair.py holds.
MAX_STEP    = {"tt": 1e-9, "ff": 0.5e-9, "ss": 4e-9}
RUN_LIMIT   = 4 * 3600

TAG = "line_pair"
FAILURE = re.compile(r"error|fatal|abort|not positive|could not find|failed|singular|"
                     r"too small|no such|unknown|undefined|cannot|can't", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DELAY_LINE = re.compile(rf"^{TAG} delay (\S+) ({NUMBER}) ({NUMBER})\s*$")
SUPPLY_LINE = re.compile(rf"^{TAG} supply (low|high) ({NUMBER})\s*$")
END_LINE = f"{TAG} end"


class RunError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Settings and results
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    plus: int = 0
    minus: int = 0
    input: float = 0.0

    @property
    def name(self):
        return f"p{self.plus}n{self.minus}i{round(self.input * 1e6)}u"


def sweep(clears=range(TRIMMED + 1), gain_input=GAIN_INPUT):
    """VCDL+ cleared by each x with VCDL- at all ones, at 0 and at the gain input."""
    settings = []
    for x in clears:
        settings.append(Setting(x, 0, 0.0))
        if x < TRIMMED:
            settings.append(Setting(x, 0, gain_input))
    return settings


def staircase(gain_input=GAIN_INPUT):
    """Both lines cleared together, x = 0 to 7, with the gain at x = 0 and 7.

    A line's delay does not depend on the other line's word, so one
    transient gives one setting of each line.
    """
    settings = [Setting(x, x, 0.0) for x in range(TRIMMED + 1)]
    return settings + [Setting(0, 0, gain_input), Setting(TRIMMED, TRIMMED, gain_input)]


@dataclass
class PairRun:
    corner: str
    sample: object
    delays: dict
    power: dict = field(default_factory=dict)
    gain_input: float = GAIN_INPUT

    def delay(self, plus=0, minus=0, input=0.0):
        key = Setting(plus, minus, input).name
        if key not in self.delays:
            raise KeyError(f"{self.corner} sample {self.sample}: setting {key} was not run")
        return self.delays[key]

    def difference(self, plus=0, minus=0, input=0.0):
        tdp, tdn = self.delay(plus, minus, input)
        return tdp - tdn

    def gain(self, plus=0, minus=0):
        """Change of Td+ - Td- per volt of input (s/V)."""
        low = self.difference(plus, minus, 0.0)
        high = self.difference(plus, minus, self.gain_input)
        return (high - low) / self.gain_input

    def offset(self):
        """Delay difference at all ones, referred to the input (V)."""
        return self.difference() / self.gain()

    def step(self, x):
        """Input-referred step of VCDL+ from x to x + 1 cleared bits (V)."""
        return step_of(self.delay(x)[0], self.delay(x + 1)[0], self.gain(x))

    def steps(self):
        return [self.step(x) for x in range(TRIMMED)]

    def line_gain(self, line, x):
        """Delay change of one line per volt of input in the staircase (s/V),
        measured at x = 0 and 7 and taken as linear in x between them.

        Both are positive: VCDL+ slows and VCDL- speeds with a positive input.
        """
        def measured(at):
            plus, minus = self.delay(at, at, self.gain_input)
            base_plus, base_minus = self.delay(at, at)
            return (plus - base_plus) / self.gain_input if line == "plus" else (base_minus - minus) / self.gain_input

        if line not in ("plus", "minus"):
            raise ValueError(f"no line {line!r}")
        low, high = measured(0), measured(TRIMMED)
        return low + (high - low) * x / TRIMMED

    def line_steps(self, line):
        """Input-referred steps of one line, x = 0 to 6, with the other line at all ones."""
        index = 0 if line == "plus" else 1
        other = "minus" if line == "plus" else "plus"
        return [step_of(self.delay(x, x)[index], self.delay(x + 1, x + 1)[index],
                        self.line_gain(line, x) + self.line_gain(other, 0))
                for x in range(TRIMMED)]

    def all_steps(self):
        """The 14 steps of both lines."""
        return self.line_steps("plus") + self.line_steps("minus")

    def leakage(self):
        if set(self.power) != {"low", "high"}:
            raise RunError(f"{self.corner} sample {self.sample}: leakage was not run")
        return (self.power["low"] + self.power["high"]) / 2


def step_of(slower, faster, gain):
    if gain <= 0:
        raise RunError(f"gain {gain:.4g} s/V is not positive")
    return (slower - faster) / gain


def pick_steps(steps):
    """(x, step) of the largest and of the smallest step."""
    if not steps:
        raise ValueError("no step to pick from")
    indexed = list(enumerate(steps))
    return max(indexed, key=lambda item: item[1]), min(indexed, key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


WORD_BITS = [f"ap{i}" for i in range(TRIMMED)] + [f"an{i}" for i in range(TRIMMED)]


def circuit(netlists, section, temp, vdd, inputs, clock, base=False):
    """Models, supplies, inputs, clock and the pair, words all ones.

    With base the clock rides on a source vbase, which the leakage runs
    step to hold the clock high.
    """
    lines = [f".lib {model_library()} {section}", f".temp {temp}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += ["",
              "* supplies, inputs and clock",
              f"vsup vdd 0 {vdd}",
              "vgnd vss 0 0",
              f"vinp inp 0 {inputs[0]:.9g}",
              f"vinn inn 0 {inputs[1]:.9g}",
              f"vclk clk {'base' if base else '0'} {clock}"]
    if base:
        lines.append("vbase base 0 0")
    lines += [f"v{bit} {bit} 0 {vdd}" for bit in WORD_BITS]
    lines += ["",
              "* both lines, as drawn",
              f"xpair vdd vss clk inp inn {' '.join(WORD_BITS)} outp outn line_pair",
              ""]
    return lines


def deck(netlists, corner, window, settings, seed=None, leakage=False, vdd=None, temp=None, max_step=None):
    process, corner_vdd, corner_temp = corners()[corner]
    step = MAX_STEP[corner] if max_step is None else max_step
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    half = vdd / 2
    section = process if seed is None else f"{process}_mm"
    bits = WORD_BITS

    lines = [f"* line pair at {corner}{'' if seed is None else f' with mismatch seed {seed}'}"]

    # ngspice takes the seed of every AGAUSS draw from .options only; rndseed
    # in .spiceinit leaves the draws to the process id
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines += circuit(netlists, section, temp, vdd, (half, half),
                     f"pulse(0 {vdd} {CLOCK_DELAY:.4g} {CLOCK_RISE:.4g} {CLOCK_RISE:.4g} 1 2)", base=True)
    lines.append(".control")

    # static supply draw, words all ones
    # The sum is echoed with ngspice's sign and turned in parse(), where a
    # test on canned output can hold it.
    if leakage:
        supplies = ["vsup", *(f"v{bit}" for bit in bits)]
        drawn = " + ".join(f"v({name[1:] if name != 'vsup' else 'vdd'})*i({name})" for name in supplies)
        for state, level in (("low", 0), ("high", vdd)):
            lines += [f"alter vbase dc={level}",
                      "op",
                      f"let drawn = {drawn}",
                      f"echo \"{TAG} supply {state} $&drawn\"",
                      "destroy all"]
        lines.append("alter vbase dc=0")

    # one transient per setting, halted once both outputs are high; the
    # window only bounds a line that never crosses, which the measures catch
    lines.append("save v(clk) v(outp) v(outn)")
    for setting in settings:
        if not 0 <= setting.plus <= TRIMMED or not 0 <= setting.minus <= TRIMMED:
            raise ValueError(f"{setting.name}: a word clears 0 to {TRIMMED} bits")
        lines += [f"* {setting.name}",
                  f"alter vinp dc={half + setting.input / 2:.9g}",
                  f"alter vinn dc={half - setting.input / 2:.9g}"]
        for i in range(TRIMMED):
            lines.append(f"alter vap{i} dc={0 if i < setting.plus else vdd}")
            lines.append(f"alter van{i} dc={0 if i < setting.minus else vdd}")
        lines += [f"stop when v(outp) > {0.9 * vdd:.4g} when v(outn) > {0.9 * vdd:.4g}",
                  f"tran {step:.3g} {window:.6g} 0 {step:.3g}",
                  "delete all",
                  f"meas tran tdp trig v(clk) val={half} rise=1 targ v(outp) val={half} rise=1",
                  f"meas tran tdn trig v(clk) val={half} rise=1 targ v(outn) val={half} rise=1",
                  f"echo \"{TAG} delay {setting.name} $&tdp $&tdn\"",
                  "destroy all"]
    lines += [f"echo \"{END_LINE}\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def tagged(text):
    """The runner's own lines of ngspice output, the end line left out.

    Raises on an error that ngspice printed and on output without the end line.
    """
    found, ended = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(TAG):
            if FAILURE.search(line):
                raise RunError(f"ngspice: {line}")
        elif line == END_LINE:
            ended = True
        else:
            found.append(line)
    if not ended:
        raise RunError("ngspice stopped before the end of the control block")
    return found


def parse(text, settings, leakage=False):
    """Delays by setting name and static power by clock state; raises on anything unexpected."""
    delays, power = {}, {}
    for line in tagged(text):
        if match := DELAY_LINE.match(line):
            name, tdp, tdn = match.group(1), float(match.group(2)), float(match.group(3))
            if name in delays:
                raise RunError(f"setting {name} reported twice")
            if not (0 < tdp and 0 < tdn):
                raise RunError(f"setting {name}: delay not positive ({tdp}, {tdn})")
            delays[name] = (tdp, tdn)
        elif match := SUPPLY_LINE.match(line):
            state = match.group(1)
            if state in power:
                raise RunError(f"supply with the clock {state} reported twice")
            # a source's current is counted into its positive node, so a
            # supply that delivers power has a negative v*i
            power[state] = -float(match.group(2))
            if not power[state] > 0:
                raise RunError(f"static power with the clock {state} is {power[state]:.4g} W, not positive")
        else:
            raise RunError(f"unparsed line: {line}")

    missing = [s.name for s in settings if s.name not in delays]
    if missing:
        raise RunError(f"no crossing reported for {', '.join(missing)}")
    extra = set(delays) - {s.name for s in settings}
    if extra:
        raise RunError(f"unexpected settings {', '.join(sorted(extra))}")
    if leakage and set(power) != {"low", "high"}:
        raise RunError("static power was not reported for both clock states")
    return delays, power


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Job:
    netlists: tuple
    corner: str
    window: float
    settings: tuple
    sample: object = None
    leakage: bool = False
    gain_input: float = GAIN_INPUT
    max_step: float = None

    @property
    def seed(self):
        return None if self.sample is None else SEED_BASE + self.sample


def simulate(text, label, keep=None, limit=RUN_LIMIT):
    """ngspice on one deck in a folder of its own, guarded by limit (s); returns what it printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(keep) if keep else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        path = folder / f"{label}.sp"
        path.write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", path.name], capture_output=True, text=True,
                                    cwd=folder, env=env, timeout=limit)
        except subprocess.TimeoutExpired as error:
            raise RunError(f"{label}: ngspice ran past the guard of {limit} s") from error
        output = result.stdout + result.stderr
        (folder / f"{label}.log").write_text(output)
    if result.returncode != 0:
        raise RunError(f"{label}: ngspice exited {result.returncode}")
    return output


def run(job, keep=None):
    """One ngspice process for one corner and sample; keep names a folder for deck and log."""
    text = deck(job.netlists, job.corner, job.window, job.settings, job.seed, job.leakage, max_step=job.max_step)
    label = f"{job.corner}_{'nominal' if job.sample is None else f's{job.sample}'}"
    output = simulate(text, label, keep)
    try:
        delays, power = parse(output, job.settings, job.leakage)
    except RunError as error:
        raise RunError(f"{label}: {error}") from error
    return PairRun(job.corner, job.sample, delays, power, job.gain_input)


# ---------------------------------------------------------------------------
# Power at the clock rate
# ---------------------------------------------------------------------------
CLOCK_RATE  = 52e3
POWER_STEP  = {"tt": 1e-9, "ff": 3e-9, "ss": 1e-9}
ENERGY_LINE = re.compile(rf"^{TAG} energy ({NUMBER})\s*$")


@dataclass(frozen=True)
class PowerJob:
    netlists: tuple
    corner: str
    input: float = GAIN_INPUT
    max_step: float = None


def power_deck(netlists, corner, input=GAIN_INPUT, max_step=None):
    """Two clock periods at 52 kHz, words all ones; energy drawn over the second."""
    process, vdd, temp = corners()[corner]
    step = POWER_STEP[corner] if max_step is None else max_step
    half = vdd / 2
    period = 1 / CLOCK_RATE
    start = CLOCK_DELAY + period
    supplies = ["vsup", *(f"v{bit}" for bit in WORD_BITS)]
    lines = [f"* line pair at {CLOCK_RATE / 1e3:g} kHz, {corner}"]
    lines += circuit(netlists, process, temp, vdd, (half + input / 2, half - input / 2),
                     f"pulse(0 {vdd} {CLOCK_DELAY:.4g} {CLOCK_RISE:.4g} {CLOCK_RISE:.4g} "
                     f"{period / 2 - CLOCK_RISE:.6g} {period:.6g})")
    lines += [".control",
              "save " + " ".join(f"{name}#branch" for name in supplies),
              f"tran {step:.3g} {start + period + 10e-9:.6g} 0 {step:.3g}",
              "let drawn = " + " + ".join(f"{vdd}*i({name})" for name in supplies),
              f"meas tran energy integ drawn from={start:.6g} to={start + period:.6g}",
              f"echo \"{TAG} energy $&energy\"",
              f"echo \"{END_LINE}\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_power(text):
    """Power (W) over the measured period; raises on anything unexpected."""
    energy = None
    for line in tagged(text):
        if match := ENERGY_LINE.match(line):
            if energy is not None:
                raise RunError("energy reported twice")
            # a source's current is counted into its positive node, so the
            # energy that the supplies deliver has a negative sign here
            energy = -float(match.group(1))
        else:
            raise RunError(f"unparsed line: {line}")
    if energy is None:
        raise RunError("no energy reported")
    if not energy > 0:
        raise RunError(f"energy over a period is {energy:.4g} J, not positive")
    return energy * CLOCK_RATE


def run_power(job, keep=None):
    label = f"{job.corner}_power"
    output = simulate(power_deck(job.netlists, job.corner, job.input, job.max_step), label, keep)
    try:
        return parse_power(output)
    except RunError as error:
        raise RunError(f"{label}: {error}") from error


def run_all(jobs, workers=WORKERS, keep=None):
    """Runs jobs at most workers at a time, in order of the list; the first failure raises."""
    workers = max(1, min(workers, WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, keep) for job in jobs]
        return [future.result() for future in futures]
