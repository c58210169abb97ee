#!/usr/bin/env python3
import sys

import numpy as np

STAGES = 15
PHASES = 2 * STAGES


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2)
    if len(data) < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(data)} rows of {data.shape[1]} columns under {len(names)} names")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: value not finite")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    phases = np.array([columns[f"v(p{j})"] for j in range(PHASES)])
    return columns["time"], phases


def rising(time, signal, hysteresis):
    crossings = []
    armed = False
    last_zero = None
    for i in range(1, len(signal)):
        if signal[i] < -hysteresis:
            armed = True
        if signal[i - 1] < 0 <= signal[i]:
            fraction = -signal[i - 1] / (signal[i] - signal[i - 1])
            last_zero = time[i - 1] + fraction * (time[i] - time[i - 1])
        if armed and signal[i] > hysteresis and last_zero is not None:
            crossings.append(last_zero)
            armed = False
    return np.array(crossings)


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
    return np.median(delays)


def analyse(path, window_fraction=1 / 3):
    time, phases = load(path)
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
        result["mode"] = "stopped"
        return result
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


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: mode.py phases.dat ...")
    print("file f_mhz mode settle_ns swing_v modes_seen")
    for path in sys.argv[1:]:
        r = analyse(path)
        frequency = f"{r['f_mhz']:.1f}" if r["f_mhz"] else "-"
        settle = f"{r['settle_ns']:.1f}" if r["settle_ns"] is not None else "-"
        seen = ",".join(str(m) for m in r["seen"]) or "-"
        print(f"{path} {frequency} {r['mode']} {settle} {r['swing_v']:.3f} {seen}")


if __name__ == "__main__":
    main()
