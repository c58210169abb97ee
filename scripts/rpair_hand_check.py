"""Compares the simulated resistors of rpair with the hand value of rppd_hand."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rppd_hand import rppd_ohms  # noqa: E402

TOLERANCE = 0.03
FIGURES = ("ra_ohm", "rb_ohm")


def read_figures(text, corner="tt"):
    """Figures of the bench line for one corner in the output of signoff sim."""
    lines = [line for line in text.splitlines() if line.startswith(f"rpair {corner}:")]
    if len(lines) != 1:
        raise ValueError(f"expected one 'rpair {corner}:' line, found {len(lines)}")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", item)
        if not match:
            raise ValueError(f"cannot read '{item.strip()}'")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the bench line")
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
    try:
        passed, message = check(Path(sys.argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"rpair hand check FAIL: {error}")
        return 1
    print(f"rpair hand check {'PASS' if passed else 'FAIL'}: {message}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
