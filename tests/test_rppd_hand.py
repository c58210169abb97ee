import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from rppd_hand import rppd_ohms  # noqa: E402

DECK = ROOT / "tests" / "cases" / "rppd_hand.sp"


def simulate(workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the kit"
    kit_init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert kit_init.is_file(), f"no kit .spiceinit at {kit_init}"

    # the kit's .spiceinit finds cornerRES.lib and loads r3_cmc only from the working folder,
    # with PDK naming the kit
    shutil.copy(kit_init, workdir / ".spiceinit")
    shutil.copy(DECK, workdir / DECK.name)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", DECK.name],
        cwd=workdir,
        env=env,
        capture_output=True,
        text=True,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "error" not in log.lower(), log

    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    assert {"r_ohm", "r_hot_ohm"} <= values.keys(), log
    return {name: float(value) for name, value in values.items()}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("rppd_hand"))


def test_hand_value_matches_ngspice(simulated):
    hand = rppd_ohms(0.5, 6.0, 4)
    assert simulated["r_ohm"] == pytest.approx(hand, rel=0.03)


def test_temperature_terms_match_ngspice(simulated):
    # the rise to 125 C is only 1.6 %, so the ratio is held much tighter than the value
    hand_ratio = rppd_ohms(0.5, 6.0, 4, temp_c=125.0) / rppd_ohms(0.5, 6.0, 4)
    assert simulated["r_hot_ohm"] / simulated["r_ohm"] == pytest.approx(hand_ratio, rel=0.002)


def test_double_length_nearly_doubles():
    ratio = rppd_ohms(0.5, 12.0, 4) / rppd_ohms(0.5, 6.0, 4)
    assert 1.9 < ratio < 2.0


def test_fingers_divide():
    assert rppd_ohms(0.5, 6.0, 4) == pytest.approx(rppd_ohms(0.5, 6.0, 1) / 4)


@pytest.mark.parametrize(
    "w_um, l_um, fingers",
    [(0.0, 6.0, 4), (-0.5, 6.0, 4), (0.5, 0.0, 4), (0.5, 6.0, 0), (0.5, 6.0, 2.5)],
)
def test_garbled_input_raises(w_um, l_um, fingers):
    with pytest.raises(ValueError):
        rppd_ohms(w_um, l_um, fingers)
