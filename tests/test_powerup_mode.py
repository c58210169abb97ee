import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "study" / "powerup" / "mode.py"
sys.path.insert(0, str(SCRIPT.parent))

import mode  # noqa: E402

NAMES = ["time"] + [f"v(p{j})" for j in range(mode.PHASES)] + ["v(ctrl)", "v(vdd)"]
STEP_S = 50e-12
FUNDAMENTAL_DELAY_S = 300e-12
HARMONIC_DELAY_S = 350e-12
EQUAL_THREE = (0, 10, 20)
FAILURES = (OSError, ValueError, KeyError, IndexError)


def loop_frequency(fronts, delay_s):
    return len(fronts) / (mode.PHASES * delay_s)


def differential(time, fronts, delay_s, swing_v):
    # phase j is phase 0 delayed by j stage delays; fronts are rising wavefronts in stage delays
    shifted = time[None, :] / delay_s - np.arange(mode.PHASES)[:, None]
    shape = np.ones_like(shifted)
    for front in fronts:
        shape *= np.sin(np.pi * (shifted - front) / mode.STAGES)
    wave = np.tanh(3 * shape / np.abs(shape).max())
    return swing_v * wave / np.abs(wave).max()


def write(path, time, phases):
    supplies = np.outer([0.35, 1.2], np.ones_like(time))
    rows = np.column_stack([time, phases.T, supplies.T])
    header = " " + "".join(f"{name:<16}" for name in NAMES)
    np.savetxt(path, rows, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def ring(path, periods, fronts=(0,), delay_s=FUNDAMENTAL_DELAY_S, swing_v=0.9, runt_v=None):
    time = np.arange(0, periods / loop_frequency(fronts, delay_s), STEP_S)
    phases = 0.6 + 0.5 * differential(time, fronts, delay_s, swing_v)
    if runt_v is not None:
        # a narrow pulse on p0 alone, centred on the low plateau of p0 - p15
        period_s = 1 / loop_frequency(fronts, delay_s)
        low_s = fronts[0] * delay_s + 0.75 * period_s
        offset = (time - low_s + 0.5 * period_s) % period_s - 0.5 * period_s
        phases[0] += (swing_v + runt_v) * np.exp(-0.5 * (offset / 0.15e-9) ** 2)
    return write(path, time, phases)


def switched(path, before, after, switch_s, stop_s):
    time = np.arange(0, stop_s, STEP_S)
    early = differential(time, *before, 0.9)
    late = differential(time, *after, 0.9)
    return write(path, time, 0.6 + 0.5 * np.where(time < switch_s, early, late))


def level(path, p, n, common_v=0.0, frequency=110e6, periods=10):
    time = np.arange(0, periods / frequency, STEP_S)
    moving = common_v * np.sin(2 * np.pi * frequency * time - np.arange(mode.STAGES)[:, None] * 0.2)
    return write(path, time, np.concatenate([p + moving, n + moving]))


def within(measured_mhz, frequency, tolerance=0.005):
    return measured_mhz is not None and abs(measured_mhz * 1e6 / frequency - 1) < tolerance


def test_fundamental(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 12))
    assert result["mode"] == 1
    assert within(result["f_mhz"], loop_frequency((0,), FUNDAMENTAL_DELAY_S)), result
    assert result["seen"] == [1]
    assert result["swing_v"] == pytest.approx(0.9, rel=1e-3)


def test_third_harmonic(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 36, EQUAL_THREE, HARMONIC_DELAY_S))
    assert result["mode"] == 3
    assert within(result["f_mhz"], loop_frequency(EQUAL_THREE, HARMONIC_DELAY_S)), result
    assert result["seen"] == [3]


# gaps of 11, 7 and 12 stage delays, as in x1 sample 10 on the 100 ps ramp, and reversed
UNEQUAL_THREE = [(0, 11, 18), (0, 12, 19)]


@pytest.mark.parametrize("fronts", UNEQUAL_THREE)
def test_unequal_fronts_mode(tmp_path, fronts):
    result = mode.analyse(ring(tmp_path / "phases.dat", 57.5, fronts, HARMONIC_DELAY_S))
    assert result["mode"] == 3


@pytest.mark.xfail(strict=True, reason="frequency counts crossings over the window, not over whole turns of the loop, "
                   "so unequally spaced fronts bias it by up to 1.6 % in a 200 ns run")
@pytest.mark.parametrize("fronts", UNEQUAL_THREE)
def test_unequal_fronts_frequency(tmp_path, fronts):
    result = mode.analyse(ring(tmp_path / "phases.dat", 57.5, fronts, HARMONIC_DELAY_S))
    assert within(result["f_mhz"], loop_frequency(fronts, HARMONIC_DELAY_S)), result


@pytest.mark.parametrize("before, after", [(((0,), FUNDAMENTAL_DELAY_S), (EQUAL_THREE, HARMONIC_DELAY_S)),
                                           ((EQUAL_THREE, HARMONIC_DELAY_S), ((0,), FUNDAMENTAL_DELAY_S))])
def test_settle(tmp_path, before, after):
    switch_s = 40e-9
    result = mode.analyse(switched(tmp_path / "phases.dat", before, after, switch_s, 150e-9))
    assert result["mode"] == len(after[0])
    assert within(result["f_mhz"], loop_frequency(*after)), result
    assert result["seen"] == [1, 3]
    slowest_s = 1 / loop_frequency((0,), FUNDAMENTAL_DELAY_S)
    assert abs(result["settle_ns"] * 1e-9 - switch_s) < slowest_s, result


@pytest.mark.parametrize("p, n", [(0.6, 0.6), (1.2, 0.3), (0.3, 1.2)], ids=["rest", "latched", "latched other way"])
def test_stopped(tmp_path, p, n):
    result = mode.analyse(level(tmp_path / "phases.dat", p, n))
    assert result["mode"] == "stopped"
    assert result["f_mhz"] is None


@pytest.mark.parametrize("common_v, expected", [(0.4, "common"), (0.101, "common"), (0.099, "stopped")])
def test_common_mode(tmp_path, common_v, expected):
    result = mode.analyse(level(tmp_path / "phases.dat", 0.6, 0.6, common_v))
    assert result["mode"] == expected
    assert result["f_mhz"] is None


def test_swing_just_above_limit(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 12, swing_v=0.101))
    assert result["mode"] == 1
    assert within(result["f_mhz"], loop_frequency((0,), FUNDAMENTAL_DELAY_S)), result


def test_swing_just_below_limit(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 12, swing_v=0.099))
    assert result["mode"] == "stopped"
    assert result["f_mhz"] is None


# a quarter period of offset puts rising crossings at 4.25, 5.25 and 6.25 periods
def test_just_over_two_periods_in_window(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 6.3, fronts=(7.5,)))
    assert result["mode"] == 1
    assert within(result["f_mhz"], loop_frequency((0,), FUNDAMENTAL_DELAY_S)), result


def test_under_two_periods_in_window(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 5.7, fronts=(7.5,)))
    assert result["f_mhz"] is None
    assert result["mode"] not in (1, 3)


@pytest.mark.xfail(strict=True, reason="a swinging ring with too few crossings in the window is reported as stopped "
                   "instead of failing as too short to measure")
def test_under_two_periods_fails(tmp_path):
    with pytest.raises(ValueError):
        mode.analyse(ring(tmp_path / "phases.dat", 5.7, fronts=(7.5,)))


def test_runt_below_hysteresis(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 12, runt_v=0.19 * 0.9))
    assert result["mode"] == 1
    assert within(result["f_mhz"], loop_frequency((0,), FUNDAMENTAL_DELAY_S)), result


def test_runt_above_hysteresis(tmp_path):
    result = mode.analyse(ring(tmp_path / "phases.dat", 12, runt_v=0.21 * 0.9))
    assert result["f_mhz"] * 1e6 > 1.5 * loop_frequency((0,), FUNDAMENTAL_DELAY_S)


def garble(path, kind):
    lines = ring(path, 12).read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    if kind == "empty":
        lines = []
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "one row":
        lines = lines[:2]
    elif kind == "no header":
        lines = lines[1:]
    elif kind == "repeated header":
        lines.insert(middle, lines[0])
    elif kind == "commented row":
        lines[middle] = "#" + lines[middle]
    elif kind in ("word in a row", "nan in a row"):
        values = lines[-5].split()
        values[1] = "ringing" if kind == "word in a row" else "nan"
        lines[-5] = " ".join(values) + "\n"
    elif kind == "truncated last row":
        lines[-1] = lines[-1][:len(lines[-1]) // 2]
    elif kind == "short row":
        lines[middle] = " ".join(lines[middle].split()[:-1]) + "\n"
    elif kind == "column dropped":
        lines = lines[:1] + [" ".join(line.split()[:-1]) + "\n" for line in lines[1:]]
    elif kind == "column added":
        lines = lines[:1] + [line.rstrip("\n") + " 0.0\n" for line in lines[1:]]
    elif kind == "phase missing":
        lines[0] = lines[0].replace("v(p7) ", "")
        lines = lines[:1] + [" ".join(line.split()[:8] + line.split()[9:]) + "\n" for line in lines[1:]]
    path.write_text("".join(lines))
    return path


GARBLED = ["empty", "header only", "one row", "no header", "repeated header", "commented row", "word in a row",
           "nan in a row", "truncated last row", "short row", "column dropped", "column added", "phase missing"]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        mode.analyse(tmp_path / "phases.dat")


@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_file(tmp_path, kind):
    with pytest.raises(FAILURES):
        mode.analyse(garble(tmp_path / "phases.dat", kind))


def script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_script_report(tmp_path):
    fundamental = ring(tmp_path / "fundamental.dat", 12)
    stopped = level(tmp_path / "stopped.dat", 0.6, 0.6)
    run = script(fundamental, stopped)
    assert run.returncode == 0, run.stderr
    rows = {line.split()[0]: line.split()[1:] for line in run.stdout.splitlines()[1:]}
    assert rows.keys() == {str(fundamental), str(stopped)}
    assert within(float(rows[str(fundamental)][0]), loop_frequency((0,), FUNDAMENTAL_DELAY_S), 0.01)
    assert rows[str(fundamental)][1] == "1"
    assert rows[str(stopped)][:2] == ["-", "stopped"]


@pytest.mark.parametrize("kind", ["missing", "word in a row", "column added"])
def test_script_fails(tmp_path, kind):
    good = ring(tmp_path / "good.dat", 12)
    bad = tmp_path / "bad.dat" if kind == "missing" else garble(tmp_path / "bad.dat", kind)
    run = script(good, bad)
    assert run.returncode != 0
    assert str(bad) not in run.stdout.split()
