import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "counter.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import counter  # noqa: E402

FREQUENCY = 137e6
PERIOD_S = 1 / FREQUENCY
STEP_S = PERIOD_S / 250


def write(path, time, plus, minus, names=("v(p0)", "v(p15)")):
    header = " " + "".join(f"{name:<16}" for name in ["time", *names])
    np.savetxt(path, np.column_stack([time, plus, minus]), fmt="% .8e", header=header, comments="")
    return path


def differential(path, periods, phase=1.0, swing_v=1.0):
    time = np.arange(0, periods * PERIOD_S, STEP_S)
    half = 0.5 * swing_v * np.sin(2 * np.pi * FREQUENCY * time + phase)
    return write(path, time, 0.6 + half, 0.6 - half)


def from_the_bottom(path, periods):
    """p0 - p15 = -cos, so the rising zero crossings fall at a quarter period and every period after."""
    time = np.arange(0, periods * PERIOD_S, STEP_S)
    half = -0.5 * np.cos(2 * np.pi * FREQUENCY * time)
    return write(path, time, 0.6 + half, 0.6 - half)


def two_frequencies(path, first, second, switch_s, stop_s):
    time = np.arange(0, stop_s, STEP_S)
    angle = 2 * np.pi * np.where(time < switch_s, first * time, first * switch_s + second * (time - switch_s))
    half = 0.5 * np.sin(angle)
    return write(path, time, 0.6 + half, 0.6 - half)


def together(path, lag=0.0, amplitude_v=0.4):
    time = np.arange(0, 20 * PERIOD_S, STEP_S)
    angle = 2 * np.pi * FREQUENCY * time
    return write(path, time, 0.6 + amplitude_v * np.sin(angle), 0.6 + amplitude_v * np.sin(angle - lag))


def flat(path, plus_v, minus_v):
    time = np.arange(0, 20 * PERIOD_S, STEP_S)
    return write(path, time, np.full_like(time, plus_v), np.full_like(time, minus_v))


def script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env)


def figures(run):
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "=" and name not in printed
        printed[name] = float(value)
    return printed


def refused(run, prefix, fault):
    assert run.returncode == 2
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(prefix), lines[0]
    assert re.search(fault, lines[0]), lines[0]


def close(measured_hz, true_hz, tolerance=1e-4):
    return abs(measured_hz / true_hz - 1) < tolerance


def test_clean_oscillation(tmp_path):
    path = differential(tmp_path / "phases.dat", 20)
    printed = figures(script(path))
    assert printed.keys() == {"counter_f_mhz"}
    assert close(printed["counter_f_mhz"] * 1e6, FREQUENCY)


def test_function_gives_hertz(tmp_path):
    time = np.arange(0, 20 * PERIOD_S, STEP_S)
    half = 0.3 * np.sin(2 * np.pi * FREQUENCY * time + 2.0)
    assert close(counter.frequency(time, 0.6 + half, 0.6 - half), FREQUENCY)


def test_other_columns(tmp_path):
    time = np.arange(0, 20 * PERIOD_S, STEP_S)
    half = 0.5 * np.sin(2 * np.pi * FREQUENCY * time)
    path = write(tmp_path / "phases.dat", time, 0.6 + half, 0.6 - half, names=("v(outp)", "v(outn)"))
    printed = figures(script(path, "--plus", "v(outp)", "--minus", "v(outn)"))
    assert close(printed["counter_f_mhz"] * 1e6, FREQUENCY)
    refused(script(path), f"counter.py: {path}: ", r"header lacks v\(p0\), v\(p15\)")


@pytest.mark.parametrize("lag", [0.0, 0.1], ids=["in phase", "nearly in phase"])
def test_common_mode_fails(tmp_path, lag):
    # a lag of 0.1 rad leaves 2 x 0.4 x sin(0.05), 0.04 V of amplitude and 0.08 V of swing in p0 - p15
    path = together(tmp_path / "phases.dat", lag)
    refused(script(path), f"counter.py: {path}: ", "no differential crossing.*common-mode oscillation")


@pytest.mark.parametrize("plus_v, minus_v", [(0.6, 0.6), (1.2, 0.0)], ids=["at rest", "latched"])
def test_stopped_fails(tmp_path, plus_v, minus_v):
    path = flat(tmp_path / "phases.dat", plus_v, minus_v)
    refused(script(path), f"counter.py: {path}: ", "^counter.py: .*: stopped")


def test_small_differential_swing_counts(tmp_path):
    path = differential(tmp_path / "phases.dat", 20, swing_v=0.11)
    assert close(figures(script(path))["counter_f_mhz"] * 1e6, FREQUENCY)


# a record of K + 1/2 periods rising from the bottom holds K + 1 rising crossings, one of K - 1/2 holds K
@pytest.mark.parametrize("least", [None, 6], ids=["default of 4", "6"])
def test_exactly_enough_periods(tmp_path, least):
    periods = 4 if least is None else least
    path = from_the_bottom(tmp_path / "phases.dat", periods + 0.5)
    options = [] if least is None else ["--periods", least]
    assert close(figures(script(path, *options))["counter_f_mhz"] * 1e6, FREQUENCY)


@pytest.mark.parametrize("least", [None, 6], ids=["default of 4", "6"])
def test_one_period_short_fails(tmp_path, least):
    periods = 4 if least is None else least
    path = from_the_bottom(tmp_path / "phases.dat", periods - 0.5)
    options = [] if least is None else ["--periods", least]
    refused(script(path, *options), f"counter.py: {path}: ",
            f"too few crossings, {periods} rising crossings .* give {periods - 1} whole periods "
            f"and {periods} are needed")


def test_window(tmp_path):
    first, second, switch_s = 137e6, 211e6, 40e-9
    path = two_frequencies(tmp_path / "phases.dat", first, second, switch_s, 80e-9)
    assert close(figures(script(path, "--to", switch_s))["counter_f_mhz"] * 1e6, first)
    assert close(figures(script(path, "--from", switch_s))["counter_f_mhz"] * 1e6, second)
    assert close(figures(script(path, "--from", 45e-9, "--to", 75e-9))["counter_f_mhz"] * 1e6, second)
    whole = figures(script(path))["counter_f_mhz"] * 1e6
    assert first * 1.1 < whole < second * 0.9


@pytest.mark.parametrize("window, fault", [
    (["--from", "50e-9", "--to", "30e-9"], "window from 5e-08 s to 3e-08 s is empty"),
    (["--to", "90e-9"], "window ends at 9e-08 s, after the record ends"),
    (["--from=-1e-9"], "window starts at -1e-09 s, before the record starts at 0 s"),
    (["--from", "30e-9", "--to", "30.001e-9"], "holds fewer than 2 samples"),
])
def test_bad_window_fails(tmp_path, window, fault):
    path = differential(tmp_path / "phases.dat", 10)
    refused(script(path, *window), f"counter.py: {path}: ", re.escape(fault))


def test_missing_file(tmp_path):
    path = tmp_path / "phases.dat"
    refused(script(path), f"counter.py: {path}: ", "No such file or directory$")


def garble(path, kind):
    text = differential(path, 10).read_text()
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    if kind == "gzip":
        path.write_bytes(gzip.compress(text.encode()))
        return path
    if kind == "no header":
        lines = lines[1:]
    elif kind == "minus missing":
        lines[0] = lines[0].replace("v(p15)", "v(p16)")
    elif kind == "word in a row":
        lines[middle] = lines[middle].replace("e", "x", 1)
    elif kind == "nan in a row":
        values = lines[middle].split()
        lines[middle] = " ".join([values[0], "nan", values[2]]) + "\n"
    elif kind == "short row":
        lines[middle] = " ".join(lines[middle].split()[:2]) + "\n"
    elif kind == "time steps back":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif kind == "cut short":
        lines[-1] = lines[-1][:20]
    path.write_text("".join(lines))
    return path


GARBLED = {
    "gzip": "gzip compressed",
    "no header": "no header, line 1 holds numbers",
    "minus missing": r"header lacks v\(p15\)$",
    "word in a row": "column time: cannot read",
    "nan in a row": r"column v\(p0\): nan is not a finite number",
    "short row": "holds 2 values under 3 names",
    "time steps back": "time does not rise at line",
    "cut short": "has no newline, the record is cut short",
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_file(tmp_path, kind):
    path = garble(tmp_path / "phases.dat", kind)
    refused(script(path), f"counter.py: {path}: ", GARBLED[kind])


def reference(path, value_mhz):
    path.write_text(f"f_mhz = {value_mhz:.10e}\n")
    return path


# the error is the distance from the reference in % of the reference, so a reference above the counter
# sits at f / (1 - e) and one below at f / (1 + e)
@pytest.mark.parametrize("error", [0.0049, 0.0051], ids=["just under 0.5 %", "just past 0.5 %"])
@pytest.mark.parametrize("side", [1, -1], ids=["reference higher", "reference lower"])
def test_error_against_reference(tmp_path, error, side):
    path = differential(tmp_path / "phases.dat", 20)
    counted_mhz = figures(script(path))["counter_f_mhz"]
    against = reference(tmp_path / "meas_f_mhz.txt", counted_mhz / (1 - side * error))
    printed = figures(script(path, "--against", against))
    assert printed.keys() == {"counter_f_mhz", "counter_error_pct"}
    assert printed["counter_f_mhz"] == counted_mhz
    assert printed["counter_error_pct"] == pytest.approx(100 * error, abs=2e-4)


def test_error_against_equal_reference(tmp_path):
    path = differential(tmp_path / "phases.dat", 20)
    against = reference(tmp_path / "meas_f_mhz.txt", FREQUENCY / 1e6)
    assert figures(script(path, "--against", against))["counter_error_pct"] < 0.001


@pytest.mark.parametrize("text, fault", [
    (None, "No such file or directory$"),
    ("", "holds 0 lines"),
    ("f_mhz = 137\nf_mhz = 138\n", "holds 2 lines"),
    ("137.0\n", "cannot read '137.0' as NAME = NUMBER"),
    ("f_mhz = 1.37e+O2\n", "column f_mhz: cannot read '1.37e\\+O2'"),
    ("f_mhz = nan\n", "nan is not a finite number"),
    ("f_mhz = -137\n", "not a frequency above zero"),
], ids=["missing", "empty", "two lines", "bare number", "garbled", "nan", "negative"])
def test_bad_reference_fails(tmp_path, text, fault):
    path = differential(tmp_path / "phases.dat", 20)
    against = tmp_path / "meas_f_mhz.txt"
    if text is not None:
        against.write_text(text)
    refused(script(path, "--against", against), f"counter.py: {against}: ", fault)


def signoff_env(folder):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return env


def test_signoff_reads_the_run_folder(tmp_path):
    # the first half runs at 137 MHz and the last half, which the window takes, at 211 MHz
    two_frequencies(tmp_path / "phases.dat", 137e6, 211e6, 40e-9, 80e-9)
    reference(tmp_path / "meas_f_mhz.txt", 212.0)
    run = script("--signoff", "--window", 0.5, "--against", "meas_f_mhz.txt", env=signoff_env(tmp_path))
    printed = figures(run)
    assert close(printed["counter_f_mhz"] * 1e6, 211e6)
    assert printed["counter_error_pct"] == pytest.approx(100 * (212 - 211) / 212, abs=1e-3)


def test_signoff_without_a_folder_fails():
    refused(script("--signoff", env=signoff_env(None)), "counter.py: ", "SIGNOFF_DIR is not set$")


@pytest.mark.parametrize("arguments, fault", [
    (["--signoff", "--from", "1e-9"], "--signoff takes --window, not --from or --to"),
    (["RECORD", "--window", "0.5"], "--window goes with --signoff"),
    (["--signoff", "RECORD"], "--signoff reads .* and takes no record"),
    (["RECORD", "--periods", "0"], "argument --periods: 0 is not a count of at least 1"),
    (["RECORD", "--from", "nan"], "argument --from: nan is not a finite time"),
    (["RECORD", "--plus", "v(p0)", "--minus", "v(p0)"], r"--plus and --minus both name v\(p0\)"),
    ([], "no record named$"),
])
def test_bad_options_refused(tmp_path, arguments, fault):
    path = differential(tmp_path / "phases.dat", 10)
    arguments = [str(path) if argument == "RECORD" else argument for argument in arguments]
    refused(script(*arguments, env=signoff_env(tmp_path)), "counter.py: ", fault)


def test_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "counter_sines.sp"
    shutil.copy(CASES / deck, tmp_path / deck)

    # ngspice picks its own thread count unless num_threads is set before the circuit loads
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(r"^f_mhz = 1\.23", run.stdout, re.MULTILINE), run.stdout

    printed = figures(script(tmp_path / "phases.dat", "--from", 20e-9, "--to", 100e-9,
                             "--against", tmp_path / "meas_f_mhz.txt"))
    assert printed["counter_error_pct"] <= 0.5
    assert close(printed["counter_f_mhz"] * 1e6, 123e6)
