#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

import record

LEAST_SWING_V = 0.1
HYSTERESIS_OF_HALF_SWING = 0.6


def rising(time, differential, hysteresis):
    """Interpolated zero crossings of each rise from below -hysteresis to above +hysteresis."""
    crossings = []
    armed = False
    zero = None
    for i in range(1, len(differential)):
        if differential[i] < -hysteresis:
            armed = True
            zero = None
        if differential[i - 1] < 0 <= differential[i]:
            fraction = -differential[i - 1] / (differential[i] - differential[i - 1])
            zero = time[i - 1] + fraction * (time[i] - time[i - 1])
        if armed and zero is not None and differential[i] > hysteresis:
            crossings.append(zero)
            armed = False
    return np.array(crossings)


def window_of(time, start=None, stop=None):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0]:
        raise ValueError(f"window starts at {start:.9g} s, before the record starts at {time[0]:.9g} s")
    if stop > time[-1]:
        raise ValueError(f"window ends at {stop:.9g} s, after the record ends at {time[-1]:.9g} s")
    if not start < stop:
        raise ValueError(f"window from {start:.9g} s to {stop:.9g} s is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window from {start:.9g} s to {stop:.9g} s holds fewer than 2 samples")
    return inside


def frequency(time, plus, minus, start=None, stop=None, periods=4):
    """Frequency in Hz of plus - minus over whole periods between its rising crossings in the window."""
    inside = window_of(time, start, stop)
    time, plus, minus = time[inside], plus[inside], minus[inside]
    differential = plus - minus
    span = f"from {time[0]:.9g} s to {time[-1]:.9g} s"

    swing = np.ptp(differential)
    if swing < LEAST_SWING_V:
        single = max(np.ptp(plus), np.ptp(minus))
        if single >= LEAST_SWING_V:
            raise ValueError(f"no differential crossing, the inputs swing up to {single:.3f} V together "
                             f"but their difference only {swing:.3f} V {span}, a common-mode oscillation")
        raise ValueError(f"stopped, the inputs swing at most {single:.3f} V and their difference {swing:.3f} V "
                         f"{span}, under {LEAST_SWING_V} V")

    edges = rising(time, differential, HYSTERESIS_OF_HALF_SWING * swing / 2)
    if len(edges) < periods + 1:
        whole = max(len(edges) - 1, 0)
        raise ValueError(f"too few crossings, {len(edges)} rising crossings {span} give {whole} whole periods "
                         f"and {periods} are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def reference_of(path):
    """The frequency in MHz of a file of one line NAME = NUMBER, as ngspice's print writes it."""
    text = record.text_of(path)
    lines = text.splitlines()
    if len(lines) != 1:
        raise ValueError(f"holds {len(lines)} lines, not one line of NAME = NUMBER")
    fields = lines[0].split()
    if len(fields) != 3 or fields[1] != "=":
        raise ValueError(f"cannot read '{lines[0]}' as NAME = NUMBER")
    value = record.value_of(fields[2], 1, fields[0])
    if value <= 0:
        raise ValueError(f"{fields[0]} is {fields[2]}, not a frequency above zero")
    return value


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"counter.py: {message}", file=sys.stderr)
        sys.exit(2)


def seconds(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite time")
    return value


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of at least 1")
    return value


def parser_of():
    parser = Parser(prog="counter.py", description="frequency of plus - minus from its rising zero crossings")
    parser.add_argument("record", nargs="?", help="ngspice wrdata record")
    parser.add_argument("--signoff", action="store_true",
                        help="read $SIGNOFF_DIR/phases.dat, and a relative --against path in $SIGNOFF_DIR")
    parser.add_argument("--window", type=record.fraction, help="with --signoff, last fraction of the run measured")
    parser.add_argument("--from", dest="start", type=seconds, help="window start in s, default the record's")
    parser.add_argument("--to", dest="stop", type=seconds, help="window end in s, default the record's")
    parser.add_argument("--periods", type=count, default=4, help="least number of whole periods counted")
    parser.add_argument("--plus", default="v(p0)")
    parser.add_argument("--minus", default="v(p15)")
    parser.add_argument("--against", help="file of one line NAME = NUMBER, the frequency in MHz to compare with")
    return parser


def main():
    parser = parser_of()
    options = parser.parse_args()
    if options.signoff and options.record:
        parser.error("--signoff reads $SIGNOFF_DIR/phases.dat and takes no record")
    if options.signoff and (options.start is not None or options.stop is not None):
        parser.error("--signoff takes --window, not --from or --to")
    if not options.signoff and options.window is not None:
        parser.error("--window goes with --signoff, a record takes --from and --to")
    if not options.signoff and not options.record:
        parser.error("no record named")
    if options.plus == options.minus:
        parser.error(f"--plus and --minus both name {options.plus}")

    try:
        path = record.record_of(options.record)
    except ValueError as error:
        print(f"counter.py: {error}", file=sys.stderr)
        return 2
    against = options.against
    if options.signoff and against:
        against = os.path.join(os.path.dirname(path), against)

    # figures go out only once everything is read and measured, so a fault prints none
    try:
        time, (plus, minus) = record.load(path, [options.plus, options.minus])
        start = options.start
        if options.signoff and options.window is not None:
            start = time[-1] - options.window * (time[-1] - time[0])
        hertz = frequency(time, plus, minus, start, options.stop, options.periods)
    except OSError as error:
        print(f"counter.py: {path}: {error.strerror or error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"counter.py: {path}: {error}", file=sys.stderr)
        return 2

    figures = {"counter_f_mhz": hertz / 1e6}
    if against:
        try:
            reference = reference_of(against)
        except OSError as error:
            print(f"counter.py: {against}: {error.strerror or error}", file=sys.stderr)
            return 2
        except ValueError as error:
            print(f"counter.py: {against}: {error}", file=sys.stderr)
            return 2
        figures["counter_error_pct"] = 100 * abs(hertz / 1e6 - reference) / reference

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
