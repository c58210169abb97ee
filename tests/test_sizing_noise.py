import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GLADE = ROOT / "target" / "release" / "glade"
DECK = ROOT / "tests" / "cases" / "sizing_noise.sp"

BOLTZMANN = 1.380649e-23
TEMP_K = 300.15

# 5n draws R1 in parallel fingers and 16n in series fingers
TARGETS = ("5n", "16n")


def size(noise):
    assert GLADE.is_file(), f"{GLADE} is missing; build it with cargo build --release --locked before the tests"
    run = subprocess.run([str(GLADE), "size", "--noise", noise, "--fmid", "200M"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    assert len(values) == len(run.stdout.splitlines()), run.stdout
    return values


def simulate(workdir, r1_ohm, r2_ohm):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(DECK, workdir / DECK.name)
    (workdir / "sizing_noise_values.sp").write_text(f".param r1_ohm={r1_ohm} r2_ohm={r2_ohm}\n")
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|failed", log), log
    assert "TEMP = 27.000000" in log, log
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}
    assert {"inoise_low", "inoise_high"} <= values.keys(), log
    return values


@pytest.mark.parametrize("target", TARGETS)
def test_glade_noise_matches_ngspice(target, tmp_path):
    values = size(target)
    r1_ohm = float(values["r1_ohm"])
    r2_ohm = float(values["r2_ohm"])
    noise_v = float(values["noise_nv"]) * 1e-9

    simulated = simulate(tmp_path, r1_ohm, r2_ohm)
    # thermal noise is white, so every point of the sweep holds the same density
    assert simulated["inoise_high"] == pytest.approx(simulated["inoise_low"], rel=1e-6)
    assert noise_v == pytest.approx(simulated["inoise_low"], rel=0.005)

    hand_v = math.sqrt(4 * BOLTZMANN * TEMP_K * r1_ohm * (1 + r1_ohm / r2_ohm))
    assert noise_v == pytest.approx(hand_v, rel=0.001)


def test_targets_draw_different_pairs():
    first, second = (size(target) for target in TARGETS)
    assert (first["r1_joined"], second["r1_joined"]) == ("parallel", "series")
    assert float(first["noise_nv"]) <= 5.0
    assert float(second["noise_nv"]) <= 16.0
