#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_post.py   Input-referred noise of the noise bench
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Fit range
# A curve is fitted only where its decisions overlap: the lowest input with a
# high lies below the highest input with a low. Otherwise the likelihood keeps
# rising as sigma shrinks to 0, so sigma is not determined. A rising curve of
# all-lows levels, then at most one mixed level, then all-highs levels has no
# overlap and fails, so a monotonic curve needs two mixed levels.
LEAST_LEVELS = 3        # distinct inputs in a curve
MIDPOINT     = 0.5      # some level at or below and some at or above this fraction
MOST_ERROR   = 50.0     # % standard error of sigma

# Fisher scoring
ITERATIONS   = 50
HALVINGS     = 40
# Stop where the Newton decrement, the log-likelihood still to gain, is below this.
DECREMENT    = 1e-12
# Beyond this many standard deviations one tail underflows, so the linear
# predictor is clipped there.
CLIP         = 35.0

LEVEL       = re.compile(r"noise\s+level\b")
FIELDS      = re.compile(r"noise\s+level\s+(?P<level>\S+?)(?:\s+(?P<line>\S+?))?\s*:"
                         r"\s*input\s*=\s*(?P<input>\S+)\s+V\s*,"
                         r"\s*highs\s*=\s*(?P<highs>[^\s,]+)\s*,"
                         r"\s*conversions\s*=\s*(?P<conversions>\S+)\s*")
TRIP        = re.compile(r"noise\s+trip\b")
TRIP_FIELDS = re.compile(r"noise\s+trip\s*=\s*(?P<trip>\S+)\s*")
NUMBER      = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
LINES       = ("plus", "minus")


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    input: float
    highs: int
    conversions: int

    @property
    def fraction(self):
        return self.highs / self.conversions


@dataclass(frozen=True)
class Fit:
    mean: float
    sigma: float
    error: float
    conversions: int

    @property
    def error_pct(self):
        return 100 * self.error / self.sigma


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------
def number(word):
    if not NUMBER.fullmatch(word):
        raise NoiseError(f"'{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise NoiseError(f"'{word}' is not a finite number")
    return value


def count(word):
    value = number(word)
    if value != round(value) or value < 0:
        raise NoiseError(f"'{word}' is not a count")
    return int(round(value))


def parse(text):
    """Levels of each curve by line ("" for a single curve), numbered from 1."""
    curves, trip = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if TRIP.match(line):
            found = TRIP_FIELDS.fullmatch(line)
            if not found:
                raise NoiseError(f"garbled line: {line}")
            value = number(found["trip"])
            if trip is not None:
                raise NoiseError("the trip point is reported twice")
            trip = value
            continue
        if not LEVEL.match(line):
            continue

        found = FIELDS.fullmatch(line)
        if not found or (found["line"] or "") not in ("", *LINES):
            raise NoiseError(f"garbled line: {line}")
        key = count(found["level"])
        levels = curves.setdefault(found["line"] or "", {})
        if key in levels:
            raise NoiseError(f"level {key}{' ' + found['line'] if found['line'] else ''} reported twice")
        level = Level(number(found["input"]), count(found["highs"]), count(found["conversions"]))
        if level.conversions < 1:
            raise NoiseError(f"level {key} has no conversions")
        if level.highs > level.conversions:
            raise NoiseError(f"level {key} has {level.highs} highs in {level.conversions} conversions")
        levels[key] = level

    if not curves:
        raise NoiseError("no noise level reported")
    if set(curves) not in ({""}, set(LINES)):
        raise NoiseError(f"curves {sorted(curves)} reported, not one untagged curve or both plus and minus")
    for name, levels in curves.items():
        if set(levels) != set(range(1, len(levels) + 1)):
            raise NoiseError(f"levels {sorted(levels)}{' of ' + name if name else ''} reported, "
                             f"not 1 to {len(levels)}")
    return {name: [levels[key] for key in sorted(levels)] for name, levels in curves.items()}


# ---------------------------------------------------------------------------
# Fit range
# ---------------------------------------------------------------------------
def check_range(levels):
    if len({level.input for level in levels}) < LEAST_LEVELS:
        raise NoiseError(f"fewer than {LEAST_LEVELS} distinct inputs")
    highs = [level.input for level in levels if level.highs > 0]
    lows = [level.input for level in levels if level.highs < level.conversions]
    if not highs or not lows:
        raise NoiseError("every level decided the same way")
    fractions = [level.fraction for level in levels]
    if not min(fractions) <= MIDPOINT <= max(fractions):
        raise NoiseError(f"every level is on one side of {MIDPOINT:.0%} highs")
    if not min(highs) < max(lows):
        raise NoiseError("the highs and lows do not overlap in input, so sigma is not determined")
    if not min(lows) < max(highs):
        raise NoiseError("every high lies at or below every low, so the curve falls with the input")


# ---------------------------------------------------------------------------
# Probit fit
# ---------------------------------------------------------------------------
def tails(predictor):
    """Lower and upper normal tails at each predictor, each to full precision."""
    clipped = np.clip(predictor, -CLIP, CLIP)
    lower = np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in clipped])
    upper = np.array([0.5 * math.erfc(value / math.sqrt(2)) for value in clipped])
    density = np.exp(-0.5 * clipped ** 2) / math.sqrt(2 * math.pi)
    return lower, upper, density


def likelihood(parameters, inputs, highs, conversions):
    lower, upper, _ = tails(parameters[0] + parameters[1] * inputs)
    with np.errstate(divide="ignore"):
        terms = highs * np.log(lower) + (conversions - highs) * np.log(upper)
    return float(np.sum(terms))


def scoring(parameters, inputs, highs, conversions):
    """Score and expected information of (a, b), where the predictor is a + b x."""
    lower, upper, density = tails(parameters[0] + parameters[1] * inputs)
    ratio = density / (lower * upper)
    design = np.stack([np.ones_like(inputs), inputs])
    score = design @ ((highs - conversions * lower) * ratio)
    information = (design * (conversions * density * ratio)) @ design.T
    return score, information


def fit(levels):
    """Maximum-likelihood mean and sigma of a cumulative Gaussian through the fraction of highs."""
    check_range(levels)
    raw = np.array([level.input for level in levels])
    highs = np.array([level.highs for level in levels], dtype=float)
    conversions = np.array([level.conversions for level in levels], dtype=float)

    # Inputs are a fraction of a millivolt, so the fit runs on inputs
    # centred and scaled to the span of the levels.
    centre = (raw.max() + raw.min()) / 2
    scale = (raw.max() - raw.min()) / 2
    inputs = (raw - centre) / scale

    # Start
    parameters = np.array([0.0, 2.0])
    current = likelihood(parameters, inputs, highs, conversions)

    # Fisher scoring, each step halved until the likelihood does not fall
    for _ in range(ITERATIONS):
        score, information = scoring(parameters, inputs, highs, conversions)
        step = np.linalg.solve(information, score)
        if score @ step < DECREMENT:
            break
        for _ in range(HALVINGS):
            trial = parameters + step
            value = likelihood(trial, inputs, highs, conversions)
            if value >= current:
                break
            step = step / 2
        else:
            raise NoiseError("the fit found no step that raises the likelihood")
        parameters, current = trial, value
    else:
        raise NoiseError(f"the fit did not converge in {ITERATIONS} iterations")

    intercept, slope = parameters
    if not slope > 0:
        raise NoiseError("the fraction of highs falls with the input")

    # Errors
    # sigma = scale / b, so its relative error is that of b.
    _, information = scoring(parameters, inputs, highs, conversions)
    covariance = np.linalg.inv(information)
    sigma = scale / slope
    error = sigma * math.sqrt(covariance[1, 1]) / slope
    return Fit(centre - scale * intercept / slope, sigma, error, int(conversions.sum()))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(curves):
    fits = {}
    for name, levels in curves.items():
        try:
            fits[name] = fit(levels)
        except NoiseError as error:
            raise NoiseError(f"{name + ' curve: ' if name else ''}{error}") from None
        if fits[name].error_pct > MOST_ERROR:
            raise NoiseError(f"{name + ' curve: ' if name else ''}the error of sigma is "
                             f"{fits[name].error_pct:.3g} %, above {MOST_ERROR:g} %, so the noise is undecided")

    noisiest = max(fits.values(), key=lambda result: result.sigma)
    values = {
        "noise_mv":          noisiest.sigma * 1e3,
        "noise_error_pct":   noisiest.error_pct,
        "noise_mean_mv":     noisiest.mean * 1e3,
        "noise_conversions": sum(result.conversions for result in fits.values()),
    }
    for name in LINES:
        if name in fits:
            values[f"noise_{name}_mv"] = fits[name].sigma * 1e3
            values[f"noise_{name}_error_pct"] = fits[name].error_pct
            values[f"noise_{name}_mean_mv"] = fits[name].mean * 1e3
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("noise_post: give the run log, or run it from signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        if not log.is_file():
            raise NoiseError(f"no run log at {log}")
        values = figures(parse(log.read_text(errors="replace")))
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
