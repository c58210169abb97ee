#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mode  # noqa: E402
import record  # noqa: E402


def crossings(time, signal, level):
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def spacing(time, phases, window_fraction=1 / 3):
    """Worst deviation of the phase intervals from T/2N over the last whole period, in % of T/2N."""
    count = len(phases)
    tail = time >= time[-1] * (1 - window_fraction)
    levels = 0.5 * (phases[:, tail].max(axis=1) + phases[:, tail].min(axis=1))
    swings = np.ptp(phases[:, tail], axis=1)
    if swings.min() < 0.1:
        flat = int(np.argmin(swings))
        raise ValueError(f"p{flat} swings {swings[flat]:.3f} V in the last {window_fraction:.3g} of the run, "
                         "under the 0.1 V needed to find its crossings")

    first = crossings(time[tail], phases[0][tail], levels[0])
    if len(first) < 2:
        raise ValueError(f"p0 has {len(first)} rising crossings in the last {window_fraction:.3g} of the run, "
                         "and a whole period needs 2")
    start, end = first[-2:]

    # the first rising crossing of each phase after the one before it, all inside the period
    times = [start]
    for j in range(1, count):
        edges = crossings(time, phases[j], levels[j])
        later = edges[edges > times[-1]]
        if not len(later) or later[0] >= end:
            raise ValueError(f"p{j} has no rising crossing between p{j - 1} at {times[-1] * 1e9:.4f} ns "
                             f"and the end of the period at {end * 1e9:.4f} ns")
        times.append(later[0])
    times.append(end)

    intervals = np.diff(times)
    ideal = (end - start) / count
    return 100 * np.abs(intervals - ideal).max() / ideal


def main():
    parser = argparse.ArgumentParser(prog="phase_spacing.py")
    parser.add_argument("--window", type=record.fraction, default=1 / 3, help="last fraction of the run measured")
    parser.add_argument("record", nargs="?", help="default: $SIGNOFF_DIR/phases.dat")
    options = parser.parse_args()

    try:
        path = record.record_of(options.record)
    except ValueError as error:
        print(f"phase_spacing.py: {error}", file=sys.stderr)
        return 1

    try:
        time, phases = record.load(path, mode.PHASE_NAMES)
        figure = spacing(time, phases, options.window)
    except OSError as error:
        print(f"phase_spacing.py: {path}: {error.strerror or error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"phase_spacing.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"phase_spacing_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
