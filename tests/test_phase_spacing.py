import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "phase_spacing.py"
sys.path.insert(0, str(SCRIPT.parent))

import mode  # noqa: E402
import phase_spacing  # noqa: E402

PERIOD_S = 6e-9
IDEAL_S = PERIOD_S / mode.PHASES
STEPS_PER_PERIOD = 1200


def offsets_of(intervals):
    """Rising crossing times of p0 to p29 within one period, from the 30 intervals that close it."""
    intervals = np.asarray(intervals, dtype=float)
    assert intervals.shape == (mode.PHASES,)
    assert intervals.sum() == pytest.approx(PERIOD_S, rel=1e-12)
    return np.concatenate([[0.0], np.cumsum(intervals)[:-1]])


def record(path, offsets, periods=6, start_s=1e-9):
    time = np.arange(0, start_s + periods * PERIOD_S, PERIOD_S / STEPS_PER_PERIOD)
    angle = 2 * np.pi * (time[None, :] - start_s - np.asarray(offsets)[:, None]) / PERIOD_S
    phases = 0.6 + 0.6 * np.tanh(4 * np.sin(angle)) / np.tanh(4)
    names = ["time"] + [f"v(p{j})" for j in range(mode.PHASES)]
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, np.column_stack([time, phases.T]), fmt="% .8e", header=header, comments="")
    return path


def with_deviation(first, deviation):
    """Interval number first (0 is p0 to p1) stretched by deviation, the next one shrunk by as much."""
    intervals = np.full(mode.PHASES, IDEAL_S)
    intervals[first] *= 1 + deviation
    intervals[(first + 1) % mode.PHASES] *= 1 - deviation
    return intervals


def figure(path, window=1 / 3):
    time, phases = mode.load(path)
    return phase_spacing.spacing(time, phases, window)


def test_equal_spacing(tmp_path):
    path = record(tmp_path / "phases.dat", offsets_of(np.full(mode.PHASES, IDEAL_S)))
    assert figure(path) < 0.01


@pytest.mark.parametrize("deviation, over", [(0.0205, True), (0.0195, False)], ids=["just past 2 %", "just under 2 %"])
def test_near_the_limit(tmp_path, deviation, over):
    path = record(tmp_path / "phases.dat", offsets_of(with_deviation(11, deviation)))
    measured = figure(path)
    assert measured == pytest.approx(100 * deviation, abs=0.002)
    assert (measured > 2) == over


# a worst interval of 3.1 % (p0 to p1) among others of up to 2.2 %, then reversed, worst last (p29 to p0)
REST = 0.02 * np.sin(2.1 * np.arange(1, mode.PHASES))
UNEQUAL = np.concatenate([[0.031], REST - (0.031 + REST.sum()) / len(REST)])


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_unequal_intervals(tmp_path, order):
    deviations = UNEQUAL if order == "worst first" else UNEQUAL[::-1]
    assert abs(deviations.sum()) < 1e-12
    assert np.argmax(np.abs(deviations)) == (0 if order == "worst first" else mode.PHASES - 1)
    intervals = IDEAL_S * (1 + deviations)
    path = record(tmp_path / "phases.dat", offsets_of(intervals))
    assert figure(path) == pytest.approx(100 * np.abs(deviations).max(), abs=0.002)


@pytest.mark.parametrize("sign", [1, -1], ids=["long", "short"])
def test_worst_interval_of_either_sign(tmp_path, sign):
    deviations = np.zeros(mode.PHASES)
    deviations[[4, 20]] = [0.01, -0.01]
    deviations[[9, 25]] = [sign * 0.025, -sign * 0.025]
    path = record(tmp_path / "phases.dat", offsets_of(IDEAL_S * (1 + deviations)))
    assert figure(path) == pytest.approx(2.5, abs=0.002)


def test_hand_calculation(tmp_path):
    # a period of 6 ns gives 200 ps a phase; p7 rises 3 ps late, so p6 to p7 lasts 203 ps and p7 to p8 197 ps,
    # and the worst is 3 ps over 200 ps, 1.5 %
    offsets = np.arange(mode.PHASES) * 200e-12
    offsets[7] += 3e-12
    path = record(tmp_path / "phases.dat", offsets)
    assert figure(path) == pytest.approx(1.5, abs=0.002)


def script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env)


def test_script_prints_the_figure(tmp_path):
    path = record(tmp_path / "phases.dat", offsets_of(with_deviation(3, 0.0205)))
    run = script(path)
    assert run.returncode == 0, run.stderr
    name, equals, value = run.stdout.split()
    assert (name, equals) == ("phase_spacing_pct", "=")
    assert float(value) == pytest.approx(2.05, abs=0.002)


def test_script_reads_the_signoff_folder(tmp_path):
    record(tmp_path / "phases.dat", offsets_of(with_deviation(3, 0.0195)))
    run = script(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split()[-1]) == pytest.approx(1.95, abs=0.002)


def garbled(path):
    record(path, offsets_of(np.full(mode.PHASES, IDEAL_S)))
    lines = path.read_text().splitlines(keepends=True)
    values = lines[len(lines) // 2].split()
    values[5] = "0.6O"
    lines[len(lines) // 2] = " ".join(values) + "\n"
    path.write_text("".join(lines))
    return path


def reordered(path):
    offsets = offsets_of(np.full(mode.PHASES, IDEAL_S))
    offsets[[12, 13]] = offsets[[13, 12]]
    return record(path, offsets)


def flat(path):
    record(path, offsets_of(np.full(mode.PHASES, IDEAL_S)))
    lines = path.read_text().splitlines(keepends=True)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[4] = "6.00000000e-01"
    path.write_text(lines[0] + "".join(" ".join(row) + "\n" for row in rows))
    return path


# each bad record with the fault its message must name
BAD = {
    "missing": (lambda path: path, "No such file"),
    "garbled line": (garbled, r"column v\(p4\): cannot read '0.6O'"),
    "too few crossings": (lambda path: record(path, offsets_of(np.full(mode.PHASES, IDEAL_S)), periods=2),
                          "p0 has [01] rising crossings"),
    "phases out of order": (reordered, "p13 has no rising crossing between p12"),
    "phase stuck": (flat, "p3 swings 0.000 V"),
}


@pytest.mark.parametrize("kind", BAD)
def test_bad_record_fails(tmp_path, kind):
    make, fault = BAD[kind]
    path = make(tmp_path / "phases.dat")
    run = script(path)
    assert run.returncode == 1
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"phase_spacing.py: {path}: ")
    assert re.search(fault, lines[0]), lines[0]


def test_no_record_named_fails():
    run = script(env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert run.stdout == ""
    assert "SIGNOFF_DIR is not set" in run.stderr


@pytest.mark.parametrize("window", ["0", "1.01", "nan", "half"])
def test_bad_window_refused(tmp_path, window):
    path = record(tmp_path / "phases.dat", offsets_of(np.full(mode.PHASES, IDEAL_S)))
    run = script("--window", window, path)
    assert run.returncode == 2
    assert run.stdout == ""
