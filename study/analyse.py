#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import inl  # noqa: E402
import record  # noqa: E402

NINE = [round(0.2 + 0.1 * k, 3) for k in range(9)]
SEVENTEEN = [round(0.2 + 0.05 * k, 3) for k in range(17)]
HEADROOM_V = 0.1
HEADROOM_CORNER = "ss_cold_low"
SAME = 1e-6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
LINE = re.compile(r"(\w+) (\w+)((?: [\w.]+=[^\s:=]+)*): (.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")


class Run:
    def __init__(self, bench, corner, params, figures, error):
        self.bench = bench
        self.corner = corner
        self.params = params
        self.figures = figures
        self.error = error

    def runs(self):
        """True for a run that measured one wavefront and whose counter agrees with its deck."""
        if self.error is not None:
            return False
        return self.figures.get("wavefronts") == 1


def number_of(text, place):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{place}: cannot read '{text}'")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1)
    if not math.isfinite(value):
        raise ValueError(f"{place}: {text} is not a finite number")
    return value


def read_runs(path):
    """The runs that one signoff sim printout holds, in its order."""
    runs = []
    for number, line in enumerate(record.text_of(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line.startswith("Not a sign-off."):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise ValueError(f"line {number} is no run of a bench")
        bench, corner, params_text, rest = match.groups()
        params = {}
        for item in params_text.split():
            name, value = item.split("=")
            params[name] = number_of(value, f"line {number}, parameter {name}")

        pairs = [item.strip() for item in rest.split(",")]
        if all(FIGURE.fullmatch(pair) for pair in pairs):
            figures = {}
            for pair in pairs:
                name, value = FIGURE.fullmatch(pair).groups()
                if name in figures:
                    raise ValueError(f"line {number} names {name} twice")
                figures[name] = number_of(value, f"line {number}, figure {name}")
            runs.append(Run(bench, corner, params, figures, None))
        else:
            runs.append(Run(bench, corner, params, None, rest))
    if not runs:
        raise ValueError("no run in the printout")
    return runs


def select(runs, bench=None, corner=None, **params):
    chosen = []
    for run in runs:
        if bench is not None and run.bench != bench:
            continue
        if corner is not None and run.corner != corner:
            continue
        if not all(abs(run.params.get(name, math.nan) - value) < SAME for name, value in params.items()):
            continue
        chosen.append(run)
    return chosen


def curve(runs, variable, figure, levels):
    """The figure at each level of the variable, or None when a level is missing, stopped or failed."""
    points = []
    for level in levels:
        found = [run for run in runs if abs(run.params.get(variable, math.nan) - level) < SAME]
        if len(found) > 1:
            raise ValueError(f"{len(found)} runs at {variable} = {level}")
        if not found or not found[0].runs() or figure not in found[0].figures:
            return None
        points.append(found[0].figures[figure])
    return np.array(points)


def tuning(runs):
    """Nine- and seventeen-point figures of one corner's tuning curve, or None when the ring stops."""
    seventeen = curve(runs, "vin", "f_mhz", SEVENTEEN)
    if seventeen is None:
        return None
    nine = np.array([seventeen[SEVENTEEN.index(level)] for level in NINE])
    result = inl.fit(NINE, nine)
    result["inl17_pct"] = inl.fit(SEVENTEEN, seventeen)["inl_pct"]
    return result


def headroom(vring_at_top, lowest_running_v):
    return vring_at_top - lowest_running_v - HEADROOM_V


def lowest_running(runs):
    """Lowest ring voltage of a voltage sweep above which every point runs with one wavefront."""
    levels = sorted({run.params["vring"] for run in runs}, reverse=True)
    if not levels:
        raise ValueError("no voltage-control run")
    lowest = None
    for level in levels:
        if not all(run.runs() for run in runs if abs(run.params["vring"] - level) < SAME):
            break
        lowest = level
    if lowest is None:
        raise ValueError(f"the ring does not run at the highest ring voltage, {levels[0]} V")
    if lowest == levels[-1]:
        raise ValueError(f"the ring runs at the lowest ring voltage swept, {lowest} V, so its limit lies lower")
    return lowest


def pick(table):
    """The ratio with the least worst-corner INL among those that run everywhere and keep the headroom."""
    eligible = [row for row in table if row["corners"] is not None and row["headroom_v"] >= 0]
    if not eligible:
        raise ValueError("no ratio runs at every level and corner and keeps the headroom")
    return min(eligible, key=lambda row: max(figures["inl_pct"] for figures in row["corners"].values()))


def quadratic(x, y):
    """Second-order fit, and its bow: the largest gap between the parabola and its chord, in % of the span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    c2, c1, c0 = np.polyfit(x, y, 2)
    span = abs(y[-1] - y[0])
    bow = c2 * (x[-1] - x[0]) ** 2 / 4
    return {"c0": c0, "c1": c1, "c2": c2, "bow_pct": 100 * bow / span,
            "residual_pct": 100 * np.abs(np.polyval([c2, c1, c0], x) - y).max() / span}
