#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_post.py   Figures of the trim bench from its run log
# ---------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

TRIMMED     = 7
CALIBRATION = 4
CONVERSIONS = 14
# Search conversions at the calibrated words and at the next word.
SEARCHES    = (range(4, 9), range(9, 14))
# Words and input level of the staircase conversions, by number: both lines
# at x = 1 to 7, then each line at x = 7 with the other at all ones, at 0 mV
# and at the gain input. Conversion 0 of the staircase is single conversion 0.
STAIRCASE   = {x: (x, x, False) for x in range(1, TRIMMED + 1)} | {
    8: (7, 0, False), 9: (7, 0, True), 10: (0, 7, False), 11: (0, 7, True)}
# A decision is taken where out and outb are this share of the supply apart.
APART       = 0.8
# Where a range is further than this from 0, the decision of its line at
# x = 7 and 0 mV must agree with its sign.
SIGN_MARGIN = 0.25e-3


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """Words, input level and line delays of one conversion."""
    plus: int
    minus: int
    level: float
    plus_delay: float
    minus_delay: float
    difference: float


@dataclass(frozen=True)
class Conversion(Timing):
    high: float
    low: float


@dataclass(frozen=True)
class StairConversion(Timing):
    settled_high: float
    settled_low: float
    held_high: float
    held_low: float


@dataclass
class Run:
    supply: float
    conversions: dict
    calibrated: tuple
    stair: dict


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------
def number(word):
    try:
        value = float(word)
    except ValueError:
        raise TrimError(f"'{word}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"'{word}' is not a finite number")
    return value


def count(word):
    value = number(word)
    if value != round(value) or value < 0:
        raise TrimError(f"'{word}' is not a count")
    return int(round(value))


def parse(text):
    """The tagged lines of a trim run; raises TrimError on anything missing, repeated or garbled."""
    supply, calibrated, ended = None, None, False
    conversions, stair = {}, {}
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0] != "trim":
            continue
        kind, fields = (words[1], words[2:]) if len(words) > 1 else ("", [])
        if ended:
            raise TrimError(f"line after the end line: {raw.strip()}")
        if kind == "supply" and len(fields) == 1 and supply is None:
            supply = number(fields[0])
        elif kind == "conversion" and len(fields) == 9:
            key = count(fields[0])
            if key in conversions:
                raise TrimError(f"conversion {key} reported twice")
            conversions[key] = Conversion(count(fields[1]), count(fields[2]), *map(number, fields[3:]))
        elif kind == "calibrated" and len(fields) == 2 and calibrated is None:
            calibrated = (count(fields[0]), count(fields[1]))
        elif kind == "stair" and len(fields) == 11:
            key = count(fields[0])
            if key in stair:
                raise TrimError(f"staircase conversion {key} reported twice")
            stair[key] = StairConversion(count(fields[1]), count(fields[2]), *map(number, fields[3:]))
        elif kind == "staircase":
            continue
        elif kind == "end" and not fields:
            ended = True
        else:
            raise TrimError(f"unexpected line: {raw.strip()}")

    if not ended:
        raise TrimError("the deck stopped before its end line")
    if supply is None or not supply > 0:
        raise TrimError("no supply reported")
    if calibrated is None:
        raise TrimError("no calibrated words reported")
    if set(conversions) != set(range(CONVERSIONS)):
        raise TrimError(f"single conversions {sorted(conversions)} reported, not 0 to {CONVERSIONS - 1}")
    if set(stair) != set(STAIRCASE):
        raise TrimError(f"staircase conversions {sorted(stair)} reported, not 1 to {max(STAIRCASE)}")
    for key, conversion in (*conversions.items(), *stair.items()):
        if not (conversion.plus_delay > 0 and conversion.minus_delay > 0):
            raise TrimError(f"conversion {key}: a line delay is not positive")
    return Run(supply, conversions, calibrated, stair)


def decided(high, low, supply):
    """True where out is asserted, False where outb is, None where neither is yet."""
    if abs(high - low) < APART * supply:
        return None
    return high > low


# ---------------------------------------------------------------------------
# Calibration and trip point
# ---------------------------------------------------------------------------
def decision_of(run, key):
    conversion = run.conversions[key]
    found = decided(conversion.high, conversion.low, run.supply)
    if found is None:
        raise TrimError(f"the decision of conversion {key} did not resolve")
    return found


def calibrate(run):
    """(True where VCDL+ is the slower line, cleared bits), replayed from the decisions."""
    first = decision_of(run, 0)
    start = run.conversions[0]
    if (start.plus, start.minus, start.level) != (0, 0, 0):
        raise TrimError("conversion 0 is not at all ones and 0 mV")
    cleared, added = 0, 4
    for key in range(1, CALIBRATION):
        trial = cleared + added
        conversion = run.conversions[key]
        expected = (trial, 0) if first else (0, trial)
        if (conversion.plus, conversion.minus) != expected or conversion.level != 0:
            raise TrimError(f"conversion {key} ran words {conversion.plus} {conversion.minus}, "
                            f"not {expected[0]} {expected[1]} at 0 mV")
        if decision_of(run, key) == first:
            cleared = trial
        added //= 2
    words = (cleared, 0) if first else (0, cleared)
    if run.calibrated != words:
        raise TrimError(f"the deck calibrated to {run.calibrated}, the decisions give {words}")
    return first, cleared


def next_word(cleared):
    """Cleared bits of the slower line one step on from the calibrated word; x = 6 from x = 7."""
    return cleared + 1 if cleared < TRIMMED else TRIMMED - 1


@dataclass(frozen=True)
class Trip:
    """Closest inputs (V) of either decision at one pair of words, with their line delay differences (s)."""
    below: float
    above: float
    below_difference: float
    above_difference: float

    @property
    def level(self):
        return (self.below + self.above) / 2

    @property
    def uncertainty(self):
        return (self.above - self.below) / 2

    @property
    def skew(self):
        return (self.below_difference + self.above_difference) / 2

    @property
    def gain(self):
        return (self.above_difference - self.below_difference) / (self.above - self.below)


def trip_point(run, words, search, name):
    """Detector trip point at words, from every conversion there.

    The detector decides for out where the line delay difference exceeds its
    skew. The trip point is the middle of the closest pair of inputs with
    both decisions, and the skew is the middle of their delay differences.
    """
    points = {key: conversion for key, conversion in run.conversions.items()
              if (conversion.plus, conversion.minus) == words}
    strays = [key for key in search if key not in points]
    if strays:
        raise TrimError(f"search conversions {strays} are not at the {name}")
    highs = [conversion for key, conversion in points.items() if decision_of(run, key)]
    lows = [conversion for key, conversion in points.items() if not decision_of(run, key)]
    if not highs or not lows:
        raise TrimError(f"the search did not bracket the trip point at the {name}")
    below = max(lows, key=lambda conversion: conversion.level)
    above = min(highs, key=lambda conversion: conversion.level)
    if not below.level < above.level:
        raise TrimError(f"the decisions at the {name} do not rise with the input")
    trip = Trip(below.level, above.level, below.difference, above.difference)
    if not trip.gain > 0:
        raise TrimError(f"the gain at the {name} is {trip.gain:.4g} s/V, not positive")
    return trip


def detector_step(first, second, direction):
    """Shift of the trip point (V) from the calibrated words to the next word.

    direction is +1 where the trip point rises towards the next word. The
    step must stay positive with both brackets at their worst.
    """
    step = direction * (second.level - first.level)
    least = min(direction * (b - a) for a in (first.below, first.above) for b in (second.below, second.above))
    if not least > 0:
        raise TrimError(f"the detector's next step ({step * 1e3:.4g} mV, at least {least * 1e3:.4g} mV) "
                        f"is not resolved as positive")
    return step


def residual(first, second, direction):
    """|trip| over the detector's next step.

    Where the calibration stopped short of x = 7, its conversion at the next
    word and 0 mV is an end of the second bracket, so no corner of the two
    brackets passes one step. From x = 7 a corner can, and a sample whose
    corners lie either side of one step fails, because its row cannot be
    judged.
    """
    def ratio(a, b):
        return abs(a) / (direction * (b - a))

    corners = [ratio(a, b) for a in (first.below, first.above) for b in (second.below, second.above)]
    least = 0.0 if first.below < 0 < first.above else min(corners)
    value = ratio(first.level, second.level)
    if least <= 1 < max(corners):
        raise TrimError(f"the residual of {value:.4g} steps lies between {least:.4g} and {max(corners):.4g}, "
                        f"so it cannot be judged against one step")
    return value


# ---------------------------------------------------------------------------
# Steps and ranges
# ---------------------------------------------------------------------------
def check_staircase(run):
    gain_input = run.stair[9].level
    if not gain_input > 0:
        raise TrimError("the gain input of the staircase is not positive")
    for key, (plus, minus, raised) in STAIRCASE.items():
        conversion = run.stair[key]
        if (conversion.plus, conversion.minus, conversion.level) != (plus, minus, gain_input if raised else 0):
            raise TrimError(f"staircase conversion {key} ran other words or input than the staircase")
    return gain_input


def line_gains(run):
    """Delay change of each line per volt at x = 0 and 7 (s/V); both are positive."""
    gain_input = check_staircase(run)
    stair = run.stair
    gains = {"plus": ((stair[11].plus_delay - stair[10].plus_delay) / gain_input,
                      (stair[9].plus_delay - stair[8].plus_delay) / gain_input),
             "minus": ((stair[8].minus_delay - stair[9].minus_delay) / gain_input,
                       (stair[10].minus_delay - stair[11].minus_delay) / gain_input)}
    for line, pair in gains.items():
        if not min(pair) > 0:
            raise TrimError(f"a gain of VCDL{'+' if line == 'plus' else '-'} is not positive")
    return gains


def line_steps(run, gains, line):
    """Input-referred steps of one line, x = 0 to 6 (V), as the line pair runner takes them.

    The step at x is Td(x) - Td(x+1) over the line's own gain at x, linear
    between x = 0 and 7, plus the other line's gain at x = 0.
    """
    other = "minus" if line == "plus" else "plus"
    first = run.conversions[0]
    delays = [first.plus_delay if line == "plus" else first.minus_delay]
    delays += [run.stair[x].plus_delay if line == "plus" else run.stair[x].minus_delay
               for x in range(1, TRIMMED + 1)]
    low, high = gains[line]
    return [(delays[x] - delays[x + 1]) / (low + (high - low) * x / TRIMMED + gains[other][0])
            for x in range(TRIMMED)]


def ranges(run, skew):
    """(VCDL+ at x = 7, VCDL- at x = 7) correctable input (V), own and detector offsets included.

    With VCDL+ at x = 7 the decision flips at a positive input, with VCDL- at
    x = 7 at a negative one, and each range is its magnitude.
    """
    gain_input = run.stair[9].level
    plus_gain = (run.stair[9].difference - run.stair[8].difference) / gain_input
    minus_gain = (run.stair[11].difference - run.stair[10].difference) / gain_input
    if not (plus_gain > 0 and minus_gain > 0):
        raise TrimError("a gain at x = 7 is not positive")
    plus = (skew - run.stair[8].difference) / plus_gain
    minus = (run.stair[10].difference - skew) / minus_gain
    return plus, minus


# ---------------------------------------------------------------------------
# Decisions held to the next rising edge
# ---------------------------------------------------------------------------
def check_holds(run, plus, minus):
    """Notes on undecided conversions; raises where a held decision changed."""
    notes, signs = [], set()
    for key, conversion in sorted(run.stair.items()):
        settled = decided(conversion.settled_high, conversion.settled_low, run.supply)
        held = decided(conversion.held_high, conversion.held_low, run.supply)
        if settled is None:
            notes.append(f"staircase conversion {key} had not decided by the falling edge")
        elif held != settled:
            raise TrimError(f"staircase conversion {key}: the decision changed before the next rising clock edge")
        else:
            signs.add(settled)
    if signs != {True, False}:
        raise TrimError(f"the decision was held to the next rising edge for one sign only "
                        f"(range_plus {plus * 1e3:.3g} mV, range_minus {minus * 1e3:.3g} mV)")
    return notes


def check_signs(run, plus, minus):
    """The detector's own decision at x = 7 and 0 mV must agree with the sign of each range."""
    for key, correctable in ((8, plus), (10, -minus)):
        conversion = run.stair[key]
        settled = decided(conversion.settled_high, conversion.settled_low, run.supply)
        if abs(correctable) > SIGN_MARGIN and settled is not None and settled != (correctable < 0):
            raise TrimError(f"staircase conversion {key} decided against the sign of its range")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(run):
    plus_slower, cleared = calibrate(run)
    words = (cleared, 0) if plus_slower else (0, cleared)
    following = next_word(cleared)
    trip = trip_point(run, words, SEARCHES[0], "calibrated words")
    after = trip_point(run, (following, 0) if plus_slower else (0, following), SEARCHES[1], "next word")

    # Clearing VCDL+ raises the trip point and clearing VCDL- lowers it
    direction = (1 if plus_slower else -1) * (1 if following > cleared else -1)
    shift = detector_step(trip, after, direction)

    gains = line_gains(run)
    steps = {line: line_steps(run, gains, line) for line in ("plus", "minus")}
    if not min(steps["plus"] + steps["minus"]) > 0:
        raise TrimError("a step is not positive, so the trim is not monotonic")
    next_step = steps["plus" if plus_slower else "minus"][min(cleared, TRIMMED - 1)]
    plus, minus = ranges(run, trip.skew)
    check_signs(run, plus, minus)
    notes = check_holds(run, plus, minus)
    values = {
        "step_mv":                  max(steps["plus"] + steps["minus"]) * 1e3,
        "next_step_mv":             next_step * 1e3,
        "next_step_detector_mv":    shift * 1e3,
        "next_step_uncertainty_mv": (trip.uncertainty + after.uncertainty) * 1e3,
        "range_plus_mv":            plus * 1e3,
        "range_minus_mv":           minus * 1e3,
        "range_mv":                 min(plus, minus) * 1e3,
        "residual_steps":           residual(trip, after, direction),
        "residual_staircase_steps": abs(trip.level) / next_step,
        "calibrated_plus":          words[0],
        "calibrated_minus":         words[1],
        "trip_mv":                  trip.level * 1e3,
        "trip_uncertainty_mv":      trip.uncertainty * 1e3,
        "detector_skew_ns":         trip.skew * 1e9,
        "detector_offset_mv":       trip.skew / trip.gain * 1e3,
    }
    return values, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("trim_post: give the run log, or run it from signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        if not log.is_file():
            raise TrimError(f"no run log at {log}")
        values, notes = figures(parse(log.read_text(errors="replace")))
    except TrimError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"trim_post: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
