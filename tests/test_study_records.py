import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import analyse  # noqa: E402

SIZING = ROOT / "src" / "sizing" / "mod.rs"
CHOSEN = 2
LEAST_INL = 2.5
CROSSINGS = ["ff_cold_high", "ff_hot_high", "ff_hot_low", "ss_cold_low", "ss_low_res", "ff_high_res"]

# the sizes' targets
FMID_MHZ = 120
SPAN_MHZ = 120
IDD_UA = 1000
FMAX_MHZ = 930
PAIR_SIGMA_PCT = 0.8


def rust_constant(name):
    match = re.search(rf"pub const {name}: f64 = ([0-9.]+);", SIZING.read_text())
    assert match, f"{SIZING} defines no {name}"
    return float(match.group(1))


def rust_ratio():
    match = re.search(r"pub const R1_OVER_R2: Ratio = Ratio \{\s*numerator: (\d+),\s*denominator: (\d+),", SIZING.read_text())
    assert match, f"{SIZING} defines no R1_OVER_R2"
    return int(match.group(1)) / int(match.group(2))


def test_the_sizing_table_is_what_the_records_give():
    run = subprocess.run([sys.executable, str(ROOT / "study" / "fixture.py"), "--check"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_the_lowest_running_voltage_is_the_records():
    runs = analyse.read_runs(analyse.RECORDS / "voltage_x8_ss_cold_low.txt")
    assert rust_constant("LOWEST_RUNNING_VRING") == pytest.approx(analyse.lowest_running(runs), abs=1e-9)


def test_the_ratio_is_the_one_the_study_picks():
    rows, lowest = analyse.ratio_rows("x8")
    assert analyse.pick(rows)["ratio"] == pytest.approx(LEAST_INL)
    assert analyse.pick_for_sizes(rows, FMID_MHZ, SPAN_MHZ)["ratio"] == pytest.approx(CHOSEN)
    assert rust_ratio() == pytest.approx(CHOSEN)


def chosen_figures():
    runs = analyse.read_runs(analyse.RECORDS / f"ratio_x8_{CHOSEN}.txt")
    runs += analyse.read_runs(analyse.RECORDS / "crossings_x8.txt")
    figures = {}
    for corner in analyse.CORNERS + CROSSINGS:
        selected = analyse.select(runs, corner=corner)
        figures[corner] = analyse.tuning(selected)
        assert figures[corner] is not None, f"the ring stops at {corner}"
        middle = analyse.select(selected, vin=0.6)
        assert len(middle) == 1, corner
        figures[corner]["idd_ua"] = middle[0].figures["idd_ua"]
    return figures


def test_the_sizes_meet_their_targets_at_every_corner_and_crossing():
    figures = chosen_figures()
    misses = []
    for corner, values in figures.items():
        if values["fmid_mhz"] < FMID_MHZ:
            misses.append(f"{corner}: fmid {values['fmid_mhz']:.1f} MHz")
        if values["span_mhz"] < SPAN_MHZ:
            misses.append(f"{corner}: span {values['span_mhz']:.1f} MHz")
        if values["fmax_mhz"] > FMAX_MHZ:
            misses.append(f"{corner}: fmax {values['fmax_mhz']:.1f} MHz")
        if values["idd_ua"] > IDD_UA:
            misses.append(f"{corner}: current {values['idd_ua']:.1f} uA")
    assert not misses, "; ".join(misses)


def samples(name):
    runs = [run for run in analyse.read_runs(analyse.RECORDS / name) if "sample" in run.params]
    assert len(runs) == 40, f"{name} holds {len(runs)} samples"
    assert all(run.error is None for run in runs), name
    return np.array([run.figures["mismatch_pct"] for run in runs])


def test_the_pair_meets_its_mismatch_budget_on_the_schematic():
    assert np.std(samples("pair_x8.txt"), ddof=1) <= PAIR_SIGMA_PCT


def test_the_rings_take_at_most_their_share():
    assert np.std(samples("pair_x8_rings.txt"), ddof=1) <= 0.6
