#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import record

MID_V = 0.6

# tolerance for finding the mid point among inputs that were computed rather than typed
SAME_V = 1e-9


def fit(vin, f):
    """Span, INL against the least-squares line, mid and top frequency of a tuning curve in MHz."""
    vin = np.asarray(vin, dtype=float)
    f = np.asarray(f, dtype=float)
    if vin.shape != f.shape or vin.ndim != 1:
        raise ValueError(f"{vin.size} inputs and {f.size} frequencies do not pair up")
    if len(vin) < 3:
        raise ValueError(f"{len(vin)} points, and a fit needs at least 3")
    if not (np.isfinite(vin).all() and np.isfinite(f).all()):
        raise ValueError("a point is not a finite number")

    order = np.argsort(vin, kind="stable")
    vin, f = vin[order], f[order]
    repeated = vin[1:][np.diff(vin) == 0]
    if len(repeated):
        raise ValueError(f"vin {repeated[0]:.9g} V is given more than once")

    span = abs(f[0] - f[-1])
    if span == 0:
        raise ValueError(f"zero span, f is {f[0]:.9g} MHz at both {vin[0]:.9g} V and {vin[-1]:.9g} V")

    middle = np.nonzero(np.abs(vin - MID_V) < SAME_V)[0]
    if not len(middle):
        raise ValueError(f"no point at vin = {MID_V} V for fmid")

    slope = np.sum((vin - vin.mean()) * (f - f.mean())) / np.sum((vin - vin.mean()) ** 2)
    line = f.mean() + slope * (vin - vin.mean())
    deviation = np.abs(f - line).max()
    return {"span_mhz": span, "inl_pct": 100 * deviation / span, "fmid_mhz": f[middle[0]], "fmax_mhz": f.max()}


def load(path):
    """Inputs in V and frequencies in MHz from lines of vin f_mhz, with # comment lines and blank lines."""
    vin = []
    f = []
    for number, line in enumerate(record.text_of(path).splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"line {number} holds {len(fields)} fields, not vin and f_mhz")
        vin.append(record.value_of(fields[0], number, "vin"))
        f.append(record.value_of(fields[1], number, "f_mhz"))
    return vin, f


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"inl.py: {message}", file=sys.stderr)
        sys.exit(2)


def percent(text):
    value = float(text)
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text} is not a percentage of zero or more")
    return value


def main():
    parser = Parser(prog="inl.py", description="span and INL of a tuning curve against its least-squares line")
    parser.add_argument("file", help="lines of vin in V and f in MHz, # comment lines allowed")
    parser.add_argument("--max", type=percent, help="exit 1 when inl_pct exceeds this")
    options = parser.parse_args()

    try:
        figures = fit(*load(options.file))
    except OSError as error:
        print(f"inl.py: {options.file}: {error.strerror or error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"inl.py: {options.file}: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if options.max is not None and figures["inl_pct"] > options.max:
        print(f"inl.py: {options.file}: inl_pct {figures['inl_pct']:.4f} exceeds {options.max:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
