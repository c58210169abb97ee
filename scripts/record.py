import argparse
import math
import os
import re

import numpy as np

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


def header_of(line, wanted):
    names = line.split()
    if not names:
        raise ValueError("line 1 is blank, not a header of vector names")
    if all(NUMBER.fullmatch(name) for name in names):
        raise ValueError("no header, line 1 holds numbers instead of vector names")

    required = ["time"] + list(wanted)
    missing = [name for name in required if name not in names]
    unknown = [name for name in names if name not in required and not VECTOR.fullmatch(name)]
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


def load(path, wanted):
    """Time and the columns named in wanted, in that order, from an ngspice wrdata record."""
    text = text_of(path)
    if not text:
        raise ValueError("empty file")

    # ngspice ends every row with a newline, so a missing one means the record was cut short
    if not text.endswith("\n"):
        last = text.count("\n") + 1
        raise ValueError(f"line {last} has no newline, the record is cut short")

    lines = text[:-1].split("\n")
    names = header_of(lines[0], wanted)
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
    return time, np.array([columns[name] for name in wanted])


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
