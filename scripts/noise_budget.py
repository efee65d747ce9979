#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_budget.py: random jitter at MID from noise sources
# ------------------------------------------------------------------

import math
import sys

# ------------------------------------------------------------------
# Band
# ------------------------------------------------------------------

REFERENCE_HZ    = 200e6
UPDATE_HZ       = REFERENCE_HZ / 4
LATENCY_UPDATES = 2

# MID is compared with REF once a reference period, so the phase is
# sampled at 200 MHz and the band ends at half that rate.
BAND_HIGH_HZ = REFERENCE_HZ / 2

# The loop moves the code one step an update and acts on a decision up
# to two updates late, so it follows phase error up to about
# UPDATE_HZ / (2 pi (1 + latency)), 2.65 MHz. Slower wander is taken out
# of MID up to the part that it cannot observe, which the skew rows
# cover. The budget starts lower, at 1 MHz, so that the noise between
# 1 MHz and the loop's bandwidth counts in full.
BAND_LOW_HZ = 1e6
LOOP_HZ     = UPDATE_HZ / (2 * math.pi * (1 + LATENCY_UPDATES))

GROUPS = ("leg", "decision")
KINDS  = ("edge", "sampler", "supply")
FIELDS = ("name", "group", "kind", "count", "white", "flicker",
          "sensitivity", "window", "pole")

ESTIMATE_NOTE = ("random jitter is an estimate from simulated sensitivities "
                 "and device noise, never the jitter of a noiseless run")


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------

def number(text, what, line_number):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"line {line_number}: {what} \"{text}\" is not a number")
    if not math.isfinite(value):
        raise BudgetError(f"line {line_number}: {what} is {text}")
    return value


# One source a line, as the noise bench writes it: name, group (leg or
# decision), kind (edge, sampler or supply), count, white, flicker,
# sensitivity, window and pole, with units by kind as in variance().
def read_sources(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")

    sources = []
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(FIELDS):
            raise BudgetError(f"line {line_number}: {len(words)} fields, {len(FIELDS)} expected")
        name, group, kind = words[:3]
        if group not in GROUPS:
            raise BudgetError(f"line {line_number}: unknown group {group}")
        if kind not in KINDS:
            raise BudgetError(f"line {line_number}: unknown kind {kind}")
        values = [number(text, field, line_number) for text, field in zip(words[3:], FIELDS[3:])]
        source = dict(zip(FIELDS[3:], values), name=name, group=group, kind=kind)
        for field in FIELDS[3:]:
            if source[field] < 0:
                raise BudgetError(f"line {line_number}: {field} of {name} is negative")
        if source["count"] < 1 or source["count"] != int(source["count"]):
            raise BudgetError(f"line {line_number}: count of {name} must be a whole number of at least 1")
        if kind in ("edge", "sampler") and source["window"] <= 0:
            raise BudgetError(f"line {line_number}: {name} needs a positive window")
        if kind == "supply" and source["pole"] <= 0:
            raise BudgetError(f"line {line_number}: {name} needs a positive pole")
        if source["sensitivity"] <= 0:
            raise BudgetError(f"line {line_number}: {name} has no sensitivity")
        if any(other["name"] == name for other in sources):
            raise BudgetError(f"line {line_number}: {name} is listed twice")
        sources.append(source)
    if not sources:
        raise BudgetError(f"{path} lists no sources")
    return sources


# ------------------------------------------------------------------
# Edge-time noise
# ------------------------------------------------------------------

def variance(source, low, high):
    """Variance (s^2) of the edge time that a source gives in a band.

    edge: white current density S (A^2/Hz) and flicker K (A^2, density
    K/f) act through the sensitivity h (s/C) over the window w in which
    the node is slewing. An edge takes (S/2) h^2 w of white variance,
    spread evenly up to half the reference rate, and (h w)^2 K / f of
    flicker density.
    sampler: input density S (V^2/Hz) and flicker K (V^2) over an
    integration window w give S / (2 w) and K / f, turned into time by
    the sensitivity (s/V, the inverse slope of the data edge).
    supply: a first-order rail with low-frequency density S (V^2/Hz) and
    pole p (Hz), turned into time by the sensitivity (s/V).
    """
    count = source["count"]
    white = source["white"]
    flicker = source["flicker"]
    h = source["sensitivity"]
    window = source["window"]
    nyquist = REFERENCE_HZ / 2
    if source["kind"] == "edge":
        per_edge = white / 2 * h ** 2 * window
        flicker_density = (h * window) ** 2 * flicker
    elif source["kind"] == "sampler":
        per_edge = white / (2 * window) * h ** 2
        flicker_density = flicker * h ** 2
    else:
        pole = source["pole"]
        lorentzian = h ** 2 * white * pole * (math.atan(high / pole) - math.atan(low / pole))
        return count * (lorentzian + h ** 2 * flicker * math.log(high / low))
    return count * (per_edge * (high - low) / nyquist + flicker_density * math.log(high / low))


def budget(sources):
    """Jitter at MID (s rms) of every part, and the total.

    A leg source acts on MID through the forward leg over the whole band.
    The return leg's copy, like the receivers and the sampler, acts
    through the decision, which the loop follows only up to its
    bandwidth and which moves MID by half of it, as the lock condition
    gives for a detector offset. Independent sources add in power.
    """
    if not BAND_LOW_HZ < LOOP_HZ < BAND_HIGH_HZ <= REFERENCE_HZ / 2:
        raise BudgetError("the band edges are out of order")
    parts = []
    for source in sources:
        tracked = variance(source, BAND_LOW_HZ, LOOP_HZ) / 4
        if source["group"] == "leg":
            parts.append((source["name"], "forward", variance(source, BAND_LOW_HZ, BAND_HIGH_HZ)))
            parts.append((source["name"], "return", tracked))
        else:
            parts.append((source["name"], "decision", tracked))
    total = sum(part[2] for part in parts)
    return parts, math.sqrt(total)


def figures(parts, total):
    def rms(test):
        return math.sqrt(sum(value for name, path, value in parts if test(name, path)))

    return [
        ("random_jitter_ps", total),
        ("jitter_leg_ps", rms(lambda name, path: path == "forward" and name != "rail")),
        ("jitter_rail_ps", rms(lambda name, path: path == "forward" and name == "rail")),
        ("jitter_return_ps", rms(lambda name, path: path == "return")),
        ("jitter_receivers_ps", rms(lambda name, path: path == "decision" and name.startswith("rx_"))),
        ("jitter_detector_ps", rms(lambda name, path: path == "decision" and name == "sampler")),
    ]


def write_table(path, parts):
    with open(path, "w") as handle:
        handle.write("# random jitter at MID by source, ps rms (estimate from .noise and impulse sensitivities)\n")
        handle.write("# source path jitter_ps\n")
        for name, route, value in parts:
            handle.write(f"{name:24s} {route:9s} {math.sqrt(value) * 1e12:.4f}\n")


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: noise_budget.py SOURCES TABLE", file=sys.stderr)
        return 2
    try:
        sources = read_sources(arguments[0])
        parts, total = budget(sources)
        write_table(arguments[1], parts)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(f"note: {ESTIMATE_NOTE}")
    print(f"band: {BAND_LOW_HZ / 1e6:g} MHz to {BAND_HIGH_HZ / 1e6:g} MHz, "
          f"decisions followed up to {LOOP_HZ / 1e6:.3g} MHz")
    for name, value in figures(parts, total):
        print(f"{name} = {value * 1e12:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
