#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

STAGES = 15
PHASES = 2 * STAGES
PHASE_NAMES = [f"v(p{j})" for j in range(PHASES)]

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
VECTOR = re.compile(r"v\([^()\s]+\)")
COMPRESSED = {b"\x1f\x8b": "gzip", b"BZh": "bzip2", b"\xfd7zXZ\x00": "xz", b"\x28\xb5\x2f\xfd": "zstd"}


def text_of(path):
    with open(path, "rb") as handle:
        raw = handle.read()
    for magic, kind in COMPRESSED.items():
        if raw.startswith(magic):
            raise ValueError(f"{kind} compressed, not a text record")
    if b"\0" in raw:
        offset = raw.index(b"\0")
        raise ValueError(f"binary data, NUL byte at offset {offset}")
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise ValueError(f"not a text record, byte 0x{raw[error.start]:02x} at offset {error.start}") from None


def header_of(line):
    names = line.split()
    if not names:
        raise ValueError("line 1 is blank, not a header of vector names")
    if all(NUMBER.fullmatch(name) for name in names):
        raise ValueError("no header, line 1 holds numbers instead of vector names")

    missing = [name for name in ["time"] + PHASE_NAMES if name not in names]
    unknown = [name for name in names if name not in ["time"] + PHASE_NAMES and not VECTOR.fullmatch(name)]
    repeated = sorted({name for name in names if names.count(name) > 1})
    faults = []
    if missing:
        faults.append(f"lacks {', '.join(missing)}")
    if unknown:
        faults.append(f"has unknown name {', '.join(unknown)}")
    if repeated:
        faults.append(f"names {', '.join(repeated)} more than once")
    if faults:
        raise ValueError(f"header {' and '.join(faults)}")
    return names


def value_of(text, number, name):
    place = f"line {number}, column {name}"
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{place}: cannot read '{text}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{place}: {text} is not a finite number")
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{place}: cannot read '{text}'")
    return value


def load(path):
    text = text_of(path)
    if not text:
        raise ValueError("empty file")

    # ngspice ends every row with a newline, so a missing one means the record was cut short
    if not text.endswith("\n"):
        last = text.count("\n") + 1
        raise ValueError(f"line {last} has no newline, the record is cut short")

    lines = text[:-1].split("\n")
    names = header_of(lines[0])
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = line.split()
        if len(values) != len(names):
            raise ValueError(f"line {number} holds {len(values)} values under {len(names)} names")
        rows.append([value_of(value, number, name) for value, name in zip(values, names)])
    if len(rows) < 2:
        raise ValueError("fewer than 2 rows of data")

    data = np.array(rows)
    columns = {name: data[:, k] for k, name in enumerate(names)}
    time = columns["time"]
    if time[0] < 0:
        raise ValueError(f"time starts at {time[0]:.9g} s, before zero")
    steps = np.diff(time)
    if (steps <= 0).any():
        first = int(np.argmax(steps <= 0))
        raise ValueError(f"time does not rise at line {first + 3} "
                         f"({time[first + 1]:.9g} s after {time[first]:.9g} s)")
    return time, np.array([columns[name] for name in PHASE_NAMES])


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


def fraction(text):
    value = float(text)
    if not 0 < value <= 1:
        raise argparse.ArgumentTypeError(f"{text} is not a fraction above 0 and up to 1")
    return value


def record_of(path):
    if path:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("no record named and SIGNOFF_DIR is not set")
    return os.path.join(folder, "phases.dat")


def signoff(arguments):
    parser = argparse.ArgumentParser(prog="mode.py --signoff")
    parser.add_argument("--window", type=fraction, default=1 / 3, help="last fraction of the run measured")
    parser.add_argument("record", nargs="?", help="default: $SIGNOFF_DIR/phases.dat")
    options = parser.parse_args(arguments)

    # figures go out only once the record is read and measured, so a fault prints none
    try:
        path = record_of(options.record)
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
