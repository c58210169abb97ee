"""Compares the simulated resistors of rpair with the hand value of rppd_hand."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rppd_hand import rppd_ohms  # noqa: E402

TOLERANCE = 0.03
FIGURES = ("ra_ohm", "rb_ohm")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_figures(text, corner="tt"):
    """Figures of the bench line for one corner in the output of signoff sim."""
    bench = f"rpair {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(bench)]
    if len(lines) != 1:
        raise ValueError(f"expected one '{bench}' line, found {len(lines)}")

    # messages quote no raw value text, so that a refusal never carries a stray PASS into the log
    figures = {}
    for position, item in enumerate(lines[0].split(":", 1)[1].split(","), start=1):
        match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", item)
        if not match:
            raise ValueError(f"item {position} of the '{bench}' line is not name=value")
        name, text_value = match.groups()
        if name in figures:
            raise ValueError(f"{name} appears twice in the '{bench}' line")
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"the value of {name} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}, not a finite number")
        if not NUMBER.fullmatch(text_value):
            raise ValueError(f"the value of {name} is not a plain number")
        figures[name] = value

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the '{bench}' line")
    for name in FIGURES:
        if figures[name] <= 0:
            raise ValueError(f"{name} is {figures[name]:g} ohm, but a resistance must be positive")
    return figures


def worst_deviation(figures, hand):
    """The figure furthest from the hand value, with its relative deviation."""
    deviations = {name: (figures[name] - hand) / hand for name in FIGURES}
    name = max(deviations, key=lambda n: abs(deviations[n]))
    return name, deviations[name]


def check(text, w_um=0.5, l_um=6.0, fingers=4):
    hand = rppd_ohms(w_um, l_um, fingers)
    figures = read_figures(text)
    name, deviation = worst_deviation(figures, hand)
    message = (
        f"rpair at tt: {name} = {figures[name]:.2f} ohm against {hand:.2f} ohm from the hand calculation, "
        f"{100 * deviation:+.2f} % (limit {100 * TOLERANCE:.0f} %)"
    )
    return abs(deviation) <= TOLERANCE, message


def main():
    if len(sys.argv) != 2:
        print("usage: rpair_hand_check.py SIM_OUTPUT", file=sys.stderr)
        return 2
    path = sys.argv[1]

    # a refusal is one line on stderr and never a verdict on stdout
    try:
        passed, message = check(Path(path).read_bytes().decode("utf-8"))
    except OSError as error:
        print(f"rpair_hand_check.py: {path}: {error.strerror or error}", file=sys.stderr)
        return 2
    except UnicodeDecodeError:
        print(f"rpair_hand_check.py: {path}: not a text file", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"rpair_hand_check.py: {path}: {error}", file=sys.stderr)
        return 2

    print(f"rpair hand check {'PASS' if passed else 'FAIL'}: {message}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
