import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from rpair_hand_check import TOLERANCE, check, read_figures  # noqa: E402
from rppd_hand import rppd_ohms  # noqa: E402

HAND = rppd_ohms(0.5, 6.0, 4)


def sim_output(ra, rb, corner="tt"):
    return (
        f"rpair {corner}: ra_ohm={ra}, rb_ohm={rb}, mismatch_pct=0\n"
        "Not a sign-off. Extracted netlists; runs in build/signoff/prims.sim.rpair/spec\n"
    )


def test_equal_values_pass():
    passed, message = check(sim_output(HAND, HAND))
    assert passed, message


def test_just_inside_and_just_past_the_limit():
    inside = HAND * (1 + TOLERANCE * 0.99)
    past = HAND * (1 + TOLERANCE * 1.01)
    assert check(sim_output(inside, HAND))[0]
    assert not check(sim_output(past, HAND))[0]
    assert not check(sim_output(HAND * (1 - TOLERANCE * 1.01), HAND))[0]


@pytest.mark.parametrize("ra, rb", [(HAND, 2 * HAND), (2 * HAND, HAND), (HAND / 2, HAND), (HAND, HAND / 2)])
def test_factor_of_two_fails_in_either_resistor(ra, rb):
    passed, message = check(sim_output(ra, rb))
    assert not passed, message


def test_worst_is_named_in_both_orders():
    assert "rb_ohm" in check(sim_output(HAND, HAND * 1.02))[1]
    assert "ra_ohm" in check(sim_output(HAND * 1.02, HAND))[1]


@pytest.mark.parametrize(
    "text",
    [
        "",
        sim_output(HAND, HAND, corner="ss"),
        "rpair tt: ra_ohm=796.7\n",
        "rpair tt: ra_ohm=abc, rb_ohm=796.7\n",
        "rpair tt: ra_ohm 796.7, rb_ohm=796.7\n",
        sim_output(HAND, HAND) + sim_output(HAND, HAND),
    ],
)
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        read_figures(text)


def test_command_fails_on_a_missing_file(tmp_path):
    run = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "rpair_hand_check.py"), str(tmp_path / "none.txt")],
        capture_output=True,
        text=True,
    )
    assert run.returncode == 1
    assert "FAIL" in run.stdout
