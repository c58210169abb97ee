#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import record
from counter import rising

STAGES = 15
PHASES = 2 * STAGES
PHASE_NAMES = [f"v(p{j})" for j in range(PHASES)]


def load(path):
    return record.load(path, PHASE_NAMES)


def fronts(differential):
    signs = np.signbit(differential)
    changes = np.count_nonzero(signs != np.roll(signs, -1, axis=0), axis=0)
    return changes // 2


def step_delay(edges, start):
    delays = []
    for j in range(PHASES):
        following = edges[(j + 1) % PHASES]
        for crossing in edges[j][edges[j] >= start]:
            later = following[following > crossing]
            if len(later):
                delays.append(later[0] - crossing)
    if not delays:
        raise ValueError("no rising edge in the window passes on to the next phase")
    return np.median(delays)


def measure(time, phases, window_fraction):
    differential = np.concatenate([phases[:STAGES] - phases[STAGES:],
                                   phases[STAGES:] - phases[:STAGES]])
    window = time[-1] * (1 - window_fraction)
    tail = time >= window
    swing = 0.5 * np.ptp(differential[0][tail])
    result = {"f_mhz": None, "mode": None, "settle_ns": None, "swing_v": swing, "seen": []}

    if swing < 0.1:
        common = 0.5 * np.ptp(phases[0][tail])
        result["mode"] = "common" if common > 0.1 else "stopped"
        return result

    edges = [rising(time, differential[j], 0.2 * swing) for j in range(PHASES)]
    counted = edges[0][edges[0] >= window]
    if len(counted) < 3:
        raise ValueError(f"{swing:.3f} V of swing but only {len(counted)} rising crossings after "
                         f"{window * 1e9:.1f} ns, too few to measure")
    frequency = (len(counted) - 1) / (counted[-1] - counted[0])
    result["f_mhz"] = frequency / 1e6

    # edges in the loop: circulation time of one edge over the period
    result["mode"] = int(round(PHASES * step_delay(edges, window) * frequency))

    count = fronts(differential)
    periods = [int(np.median(count[(time >= a) & (time < b)]))
               for a, b in zip(edges[0][:-1], edges[0][1:])]
    settle = len(periods)
    while settle > 0 and periods[settle - 1] == result["mode"]:
        settle -= 1
    if settle < len(periods):
        result["settle_ns"] = edges[0][settle] * 1e9
    result["seen"] = sorted(set(periods))
    return result


def analyse(path, window_fraction=1 / 3):
    try:
        time, phases = load(path)
        return measure(time, phases, window_fraction)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def signoff(arguments):
    parser = argparse.ArgumentParser(prog="mode.py --signoff")
    parser.add_argument("--window", type=record.fraction, default=1 / 3, help="last fraction of the run measured")
    parser.add_argument("record", nargs="?", help="default: $SIGNOFF_DIR/phases.dat")
    options = parser.parse_args(arguments)

    # figures go out only once the record is read and measured, so a fault prints none
    try:
        path = record.record_of(options.record)
        r = analyse(path, options.window)
    except OSError as error:
        print(f"mode.py: {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"mode.py: {error}", file=sys.stderr)
        return 1

    if r["f_mhz"] is None:
        print(f"mode.py: {path}: no wavefront moves, the ring is {r['mode']}", file=sys.stderr)
        print("wavefronts = 0")
        return 0
    print(f"wavefronts = {r['mode']}")
    print(f"mode_f_mhz = {r['f_mhz']:.4f}")
    return 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--signoff":
        return signoff(sys.argv[2:])
    if len(sys.argv) < 2:
        sys.exit("usage: mode.py phases.dat ... | mode.py --signoff [--window FRACTION] [phases.dat]")
    status = 0
    print("file f_mhz mode settle_ns swing_v modes_seen")
    for path in sys.argv[1:]:
        try:
            r = analyse(path)
        except OSError as error:
            print(f"mode.py: {path}: {error.strerror or error}", file=sys.stderr)
            status = 1
            continue
        except ValueError as error:
            print(f"mode.py: {error}", file=sys.stderr)
            status = 1
            continue
        frequency = f"{r['f_mhz']:.1f}" if r["f_mhz"] else "-"
        settle = f"{r['settle_ns']:.1f}" if r["settle_ns"] is not None else "-"
        seen = ",".join(str(m) for m in r["seen"]) or "-"
        print(f"{path} {frequency} {r['mode']} {settle} {r['swing_v']:.3f} {seen}")
    return status


if __name__ == "__main__":
    sys.exit(main())
