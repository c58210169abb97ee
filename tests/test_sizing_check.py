import argparse
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sizing_check.py"
sys.path.insert(0, str(SCRIPT.parent))

import sizing_check  # noqa: E402

UNIT = "0 rppd w=1u l=8u"


def sizing_text(stages):
    return "".join(f"{name} = {value}\n" for name, value in [
        ("r1_fingers", 4), ("r1_joined", "parallel"), ("r1_ohm", 531.3),
        ("r2_fingers", 8), ("r2_joined", "parallel"), ("r2_ohm", 265.7),
        ("stages", stages), ("stages_exact", 14.62), ("fmid_mhz", 203.9), ("noise_nv", 5.14),
    ])


def fake_glade(folder, stages):
    path = folder / "glade"
    path.write_text(f"#!/bin/sh\necho \"$@\" > '{folder / 'arguments.txt'}'\ncat <<'EOF'\n{sizing_text(stages)}EOF\n")
    path.chmod(0o755)
    return path


# stage offset

# a ring of 15 stages that runs at 210 MHz would need 15 x 210 / 200 = 15.75 stages for 200 MHz,
# 1.15 more than the 14.6 predicted, and at 190 MHz it would need 14.25, 0.35 fewer
@pytest.mark.parametrize("f_simulated_mhz, offset", [(210.0, 1.15), (190.0, -0.35)],
                         ids=["simulated faster", "simulated slower"])
def test_stage_offset_by_hand(f_simulated_mhz, offset):
    assert sizing_check.stage_offset(14.6, 200.0, f_simulated_mhz) == pytest.approx(offset, abs=1e-12)


# glade printouts

def test_figures_of():
    assert sizing_check.figures_of("stages = 15\nr1_joined = series\n", "glade") == {
        "stages": "15", "r1_joined": "series"}


@pytest.mark.parametrize("text, fault", [
    ("stages = 15\nr1_joined: series\n", "glade: line 2 is no 'name = value'"),
    ("stages = 15\nr1_joined = series\nstages = 17\n", "glade: line 3 names stages twice"),
], ids=["garbled", "repeated"])
def test_figures_of_refused(text, fault):
    with pytest.raises(sizing_check.Refusal, match=fault):
        sizing_check.figures_of(text, "glade")


# resistor lines

def test_parallel_resistor():
    assert sizing_check.resistor("r1", "vin", "ctrl", "3", "parallel") == [
        f"xr1_1 vin ctrl {UNIT}", f"xr1_2 vin ctrl {UNIT}", f"xr1_3 vin ctrl {UNIT}"]


def test_series_resistor():
    assert sizing_check.resistor("r2", "ctrl", "0", "3", "series") == [
        f"xr2_1 ctrl r2_1 {UNIT}", f"xr2_2 r2_1 r2_2 {UNIT}", f"xr2_3 r2_2 0 {UNIT}"]
    assert sizing_check.resistor("r2", "ctrl", "0", "1", "series") == [f"xr2_1 ctrl 0 {UNIT}"]


@pytest.mark.parametrize("fingers, joined, fault", [
    ("0", "parallel", "r1 has '0' fingers"),
    ("three", "parallel", "r1 has 'three' fingers"),
    ("2.5", "series", "r1 has '2.5' fingers"),
    ("2", "mixed", "r1 is joined 'mixed', neither parallel nor series"),
], ids=["zero", "word", "fraction", "unknown joining"])
def test_resistor_refused(fingers, joined, fault):
    with pytest.raises(sizing_check.Refusal, match=fault):
        sizing_check.resistor("r1", "vin", "ctrl", fingers, joined)


# targets

def test_target():
    assert sizing_check.target("5.5n:200M") == ("5.5n", "200M", pytest.approx(200e6, rel=1e-12))


@pytest.mark.parametrize("text", ["5.5n", "5.5n:200M:1", "5.5n:fast"])
def test_target_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        sizing_check.target(text)


# glade size

def test_sized(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing_check, "GLADE", fake_glade(tmp_path, 15))
    figures = sizing_check.sized("5.5n", "200M")
    assert (figures["r1_fingers"], figures["r1_joined"], figures["stages_exact"]) == ("4", "parallel", "14.62")
    assert (tmp_path / "arguments.txt").read_text() == "size --noise 5.5n --fmid 200M\n"


def test_sized_refused_without_glade(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing_check, "GLADE", tmp_path / "glade")
    with pytest.raises(sizing_check.Refusal, match="glade is missing"):
        sizing_check.sized("5.5n", "200M")


def test_sized_refused_for_another_stage_count(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing_check, "GLADE", fake_glade(tmp_path, 17))
    with pytest.raises(sizing_check.Refusal, match="picks 17 stages, and the simulated ring has 15"):
        sizing_check.sized("5.5n", "200M")


# command line

def test_command_refused_without_signoff_dir(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    # ngspice is kept off PATH in case the check lets the run through
    environment.update(PATH=str(tmp_path), SIGNOFF_HEADER="header.sp", SIGNOFF_NETLIST="vco_ring.sp")
    run = subprocess.run([sys.executable, str(SCRIPT), "--target", "5.5n:200M"], capture_output=True, text=True,
                         env=environment, cwd=tmp_path)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == ("sizing_check.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST "
                          "must name the run's folder and files\n")
