#!/usr/bin/env python3
import sys

import numpy as np

STAGES = 15
PHASES = 2 * STAGES


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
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


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def period_mode(edges, start, stop):
    lags = []
    for crossings in edges:
        inside = crossings[(crossings >= start) & (crossings < stop)]
        if len(inside) == 0:
            return None
        lags.append(360.0 * (inside[0] - start) / (stop - start))
    steps = [wrap(lags[(j + 1) % PHASES] - lags[j]) for j in range(PHASES)]
    return int(round(sum(steps) / 360.0))


def analyse(path, window_fraction=1 / 3):
    time, phases = load(path)
    differential = np.concatenate([phases[:STAGES] - phases[STAGES:],
                                   phases[STAGES:] - phases[:STAGES]])
    tail = time >= time[-1] * (1 - window_fraction)
    swing = 0.5 * np.ptp(differential[0][tail])
    result = {"f_mhz": None, "mode": None, "settle_ns": None, "swing_v": swing, "seen": []}

    if swing < 0.1:
        common = 0.5 * np.ptp(phases[0][tail])
        result["mode"] = "common" if common > 0.1 else "stopped"
        return result

    hysteresis = 0.2 * swing
    edges = [rising(time, differential[j], hysteresis) for j in range(PHASES)]
    reference = edges[0]
    counted = reference[reference >= time[-1] * (1 - window_fraction)]
    if len(counted) < 3:
        result["mode"] = "stopped"
        return result
    result["f_mhz"] = (len(counted) - 1) / (counted[-1] - counted[0]) / 1e6

    modes = [(start, period_mode(edges, start, stop))
             for start, stop in zip(reference[:-1], reference[1:])]
    final = modes[-1][1]
    settle = modes[-1][0]
    for start, mode in reversed(modes):
        if mode != final:
            break
        settle = start
    result["mode"] = final
    result["settle_ns"] = settle * 1e9
    result["seen"] = sorted({mode for _, mode in modes if mode is not None})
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
