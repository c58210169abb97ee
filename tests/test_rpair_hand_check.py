import gzip
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from rpair_hand_check import TOLERANCE, check, read_figures  # noqa: E402
from rppd_hand import rppd_ohms  # noqa: E402

SCRIPT = ROOT / "scripts" / "rpair_hand_check.py"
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


def bench(items, corner="tt"):
    return f"rpair {corner}: {items}\n"


# each refusal with the words its message must hold
REFUSALS = {
    "no output": ("", "found 0"),
    "other corner only": (sim_output(HAND, HAND, corner="ss"), "found 0"),
    "two bench lines": (sim_output(HAND, HAND) + sim_output(HAND, HAND), "found 2"),
    "word as value": (bench("ra_ohm=abc, rb_ohm=796.7"), "ra_ohm is not a number"),
    "value with underscore": (bench("ra_ohm=7_96.7, rb_ohm=796.7"), "ra_ohm is not a plain number"),
    "item without equals": (bench("ra_ohm 796.7, rb_ohm=796.7"), "item 1 "),
    "empty item": (bench("ra_ohm=796.7, , rb_ohm=796.7"), "item 2 "),
    "empty bench line": ("rpair tt:\n", "item 1 "),
    "ra missing": (bench("rb_ohm=796.7, mismatch_pct=0"), "no ra_ohm"),
    "rb missing": (bench("ra_ohm=796.7"), "no rb_ohm"),
    "both missing": (bench("mismatch_pct=0"), "no ra_ohm, rb_ohm"),
    "ra nan": (sim_output(float("nan"), HAND), "ra_ohm is nan"),
    "rb nan": (sim_output(HAND, "nan"), "rb_ohm is nan"),
    "rb NaN": (sim_output(HAND, "NaN"), "rb_ohm is nan"),
    "ra inf": (sim_output("inf", HAND), "ra_ohm is inf"),
    "rb plus inf": (sim_output(HAND, "+inf"), "rb_ohm is inf"),
    "rb overflow": (sim_output(HAND, "1e999"), "rb_ohm is inf"),
    "ra minus inf": (sim_output("-inf", HAND), "ra_ohm is -inf"),
    "rb minus infinity": (sim_output(HAND, "-Infinity"), "rb_ohm is -inf"),
    "mismatch nan": (bench(f"ra_ohm={HAND}, rb_ohm={HAND}, mismatch_pct=nan"), "mismatch_pct is nan"),
    "ra twice": (bench(f"ra_ohm={HAND}, ra_ohm={HAND}"), "ra_ohm appears twice"),
    "ra twice with rb": (bench(f"ra_ohm={HAND}, rb_ohm={HAND}, ra_ohm={HAND}"), "ra_ohm appears twice"),
    "rb twice": (bench(f"ra_ohm={HAND}, rb_ohm={HAND}, rb_ohm={2 * HAND}"), "rb_ohm appears twice"),
    "mismatch twice": (bench(f"ra_ohm={HAND}, rb_ohm={HAND}, mismatch_pct=0, mismatch_pct=0"),
                       "mismatch_pct appears twice"),
    "ra negative": (sim_output(-HAND, HAND), f"ra_ohm is {-HAND:g} ohm"),
    "rb negative": (sim_output(HAND, -HAND), f"rb_ohm is {-HAND:g} ohm"),
    "ra zero": (sim_output(0, HAND), "ra_ohm is 0 ohm"),
    "rb zero": (sim_output(HAND, "0.0"), "rb_ohm is 0 ohm"),
    "rb minus zero": (sim_output(HAND, "-0"), "rb_ohm is -0 ohm"),
    "value PASS": (bench(f"ra_ohm=PASS, rb_ohm={HAND}"), "ra_ohm is not a number"),
}


@pytest.mark.parametrize("text, words", REFUSALS.values(), ids=REFUSALS.keys())
def test_refused_by_read_figures(text, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        read_figures(text)


@pytest.mark.parametrize("text, words", REFUSALS.values(), ids=REFUSALS.keys())
def test_refused_by_check(text, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        check(text)


def command(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def assert_refused(run, path, words):
    assert run.returncode == 2, run
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"rpair_hand_check.py: {path}: ")
    assert words in lines[0]
    assert "Traceback" not in run.stderr
    assert "PASS" not in run.stdout + run.stderr


@pytest.mark.parametrize("text, words", REFUSALS.values(), ids=REFUSALS.keys())
def test_command_refuses(tmp_path, text, words):
    path = tmp_path / "rpair_tt.txt"
    path.write_text(text)
    assert_refused(command(path), path, words)


def test_command_refuses_a_missing_file(tmp_path):
    path = tmp_path / "none.txt"
    assert_refused(command(path), path, "No such file")


def test_command_refuses_a_folder(tmp_path):
    assert_refused(command(tmp_path), tmp_path, "directory")


def test_command_refuses_binary_output(tmp_path):
    path = tmp_path / "rpair_tt.txt"
    path.write_bytes(gzip.compress(sim_output(HAND, HAND).encode()))
    assert_refused(command(path), path, "not a text file")


def test_command_usage():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "usage" in run.stderr


@pytest.mark.parametrize("ra, rb, verdict, code", [(HAND, HAND, "PASS", 0), (HAND, 2 * HAND, "FAIL", 1),
                                                   (2 * HAND, HAND, "FAIL", 1)])
def test_command_verdict(tmp_path, ra, rb, verdict, code):
    path = tmp_path / "rpair_tt.txt"
    path.write_text(sim_output(ra, rb))
    run = command(path)
    assert run.returncode == code, run
    assert run.stdout.startswith(f"rpair hand check {verdict}: ")
    assert len(run.stdout.splitlines()) == 1
    assert run.stderr == ""
