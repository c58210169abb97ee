import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import delay_hand  # noqa: E402
from delay_hand import Device, agrees, node_capacitance_f, stage_delay_s  # noqa: E402

CASES = ROOT / "tests" / "cases"
CURRENTS = ("main_n_high_a", "main_n_low_a", "main_p_high_a", "main_p_low_a", "aux_n_mid_a", "aux_p_mid_a")
DEVICES = ("main_n", "main_p", "aux_n", "aux_p")


def simulate(workdir, deck, *files):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the kit"
    kit_init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert kit_init.is_file(), f"no kit .spiceinit at {kit_init}"

    # the kit's .spiceinit finds the corner libraries and loads psp103 only from the working folder;
    # ngspice picks its own thread count unless num_threads is set before the circuit loads
    (workdir / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    for name in (deck, *files):
        shutil.copy(CASES / name, workdir / name)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|failed", log), log
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+= +(\S+)", run.stdout, re.MULTILINE)}, log


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    values, log = simulate(tmp_path_factory.mktemp("delay_hand_op"), "delay_hand_op.sp")
    wanted = set(CURRENTS) | {f"{device}_{part}_f" for device in DEVICES for part in ("gate", "junction", "overlap")}
    assert wanted <= values.keys(), log
    return values


@pytest.fixture(scope="module")
def simulated_delay_s(tmp_path_factory):
    values, log = simulate(tmp_path_factory.mktemp("delay_chain"), "delay_chain.sp", "delay_cell_schematic.sp")
    assert "delay_ps" in values, log
    return values["delay_ps"] * 1e-12


def devices(values):
    return [Device(values[f"{name}_gate_f"], values[f"{name}_junction_f"], values[f"{name}_overlap_f"]) for name in DEVICES]


def test_hand_estimate_matches_the_chain(operating_point, simulated_delay_s):
    capacitance_f = node_capacitance_f(*devices(operating_point))
    estimate = stage_delay_s(capacitance_f, 1.2, *(operating_point[name] for name in CURRENTS))
    assert agrees(estimate, simulated_delay_s), f"hand {estimate * 1e12:.2f} ps, ngspice {simulated_delay_s * 1e12:.2f} ps"


def test_constants_are_the_operating_point(operating_point):
    for name in CURRENTS:
        assert getattr(delay_hand, name.upper()) == pytest.approx(operating_point[name], rel=1e-4), name
    for constant, device in zip((delay_hand.MAIN_N, delay_hand.MAIN_P, delay_hand.AUX_N, delay_hand.AUX_P), devices(operating_point)):
        assert constant == pytest.approx(device, rel=1e-4)


def test_just_inside_and_just_past_each_limit():
    simulated = 42e-12
    assert agrees(simulated * delay_hand.LOWEST_RATIO * 1.01, simulated)
    assert not agrees(simulated * delay_hand.LOWEST_RATIO * 0.99, simulated)
    assert agrees(simulated * delay_hand.HIGHEST_RATIO * 0.99, simulated)
    assert not agrees(simulated * delay_hand.HIGHEST_RATIO * 1.01, simulated)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(factor):
    estimate = delay_hand.estimate_s()
    for ratio in (delay_hand.LOWEST_RATIO * 1.001, 1.0, delay_hand.HIGHEST_RATIO * 0.999):
        simulated = estimate / ratio
        assert agrees(estimate, simulated)
        assert not agrees(estimate * factor, simulated)


def test_double_capacitance_doubles_the_delay():
    currents = (99.5e-6, 6.4e-6, 105e-6, 9.5e-6, 5.0e-6, 3.2e-6)
    assert stage_delay_s(8e-15, 1.2, *currents) == pytest.approx(2 * stage_delay_s(4e-15, 1.2, *currents))


@pytest.mark.parametrize("position", range(len(CURRENTS)))
@pytest.mark.parametrize("bad", [0.0, -5e-6])
def test_garbled_current_raises(position, bad):
    currents = [99.5e-6, 6.4e-6, 105e-6, 9.5e-6, 5.0e-6, 3.2e-6]
    currents[position] = bad
    with pytest.raises(ValueError):
        stage_delay_s(4e-15, 1.2, *currents)


@pytest.mark.parametrize("capacitance_f, ring_v", [(0.0, 1.2), (-4e-15, 1.2), (4e-15, 0.0), (4e-15, -1.2)])
def test_garbled_capacitance_or_voltage_raises(capacitance_f, ring_v):
    with pytest.raises(ValueError):
        stage_delay_s(capacitance_f, ring_v, 99.5e-6, 6.4e-6, 105e-6, 9.5e-6, 5.0e-6, 3.2e-6)


def test_auxiliary_inverters_that_win_raise():
    with pytest.raises(ValueError):
        stage_delay_s(4e-15, 1.2, 10e-6, 1e-6, 10e-6, 1e-6, 15e-6, 10e-6)


@pytest.mark.parametrize("part", range(3))
def test_garbled_device_raises(part):
    values = [300e-18, 100e-18, 150e-18]
    values[part] = 0.0
    good = Device(300e-18, 100e-18, 150e-18)
    with pytest.raises(ValueError):
        node_capacitance_f(Device(*values), good, good, good)


@pytest.mark.parametrize("estimate, simulated", [(0.0, 42e-12), (42e-12, 0.0), (-42e-12, 42e-12)])
def test_garbled_delays_raise(estimate, simulated):
    with pytest.raises(ValueError):
        agrees(estimate, simulated)
