import bz2
import gzip
import lzma
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mode.py"
sys.path.insert(0, str(SCRIPT.parent))

import mode  # noqa: E402

NAMES = ["time"] + [f"v(p{j})" for j in range(mode.PHASES)] + ["v(ctrl)", "v(vdd)"]
STEP_S = 50e-12
FUNDAMENTAL_DELAY_S = 300e-12
HARMONIC_DELAY_S = 350e-12
EQUAL_THREE = (0, 10, 20)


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
    path = ring(tmp_path / "phases.dat", 5.7, fronts=(7.5,))
    with pytest.raises(ValueError, match=f"^{re.escape(str(path))}: 0.900 V of swing but only 2 rising crossings"):
        mode.analyse(path)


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


def retime(lines, change):
    rows = [line.split() for line in lines[1:]]
    time = change(np.array([float(row[0]) for row in rows]))
    return lines[:1] + [" ".join([f"{t: .8e}"] + row[1:]) + "\n" for t, row in zip(time, rows)]


def swap_columns(lines, first, second):
    swapped = []
    for line in lines[1:]:
        values = line.split()
        values[first], values[second] = values[second], values[first]
        swapped.append(" ".join(values) + "\n")
    return lines[:1] + swapped


def garble(path, kind):
    text = ring(path, 12).read_text()
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2

    # binary and compressed records
    if kind == "gzip":
        path.write_bytes(gzip.compress(text.encode()))
        return path
    if kind == "bzip2":
        path.write_bytes(bz2.compress(text.encode()))
        return path
    if kind == "xz":
        path.write_bytes(lzma.compress(text.encode()))
        return path
    if kind == "random bytes":
        path.write_bytes(np.random.default_rng(7).bytes(4096))
        return path
    if kind == "random bytes without NUL":
        path.write_bytes(np.random.default_rng(7).bytes(4096).replace(b"\0", b"\xff"))
        return path
    if kind == "NUL bytes":
        path.write_bytes(text.encode().replace(lines[middle].encode(), b"\0" * len(lines[middle])))
        return path
    if kind == "NUL padding":
        path.write_bytes(text.encode() + b"\0" * 4096)
        return path
    if kind == "non-ASCII byte":
        path.write_bytes(text.encode().replace(b"v(p3)", b"v(p\xb5)"))
        return path

    # header
    if kind == "empty":
        lines = []
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "no header":
        lines = lines[1:]
    elif kind == "blank header":
        lines[0] = "\n"
    elif kind == "phase missing":
        lines[0] = lines[0].replace("v(p7) ", "")
        lines = lines[:1] + [" ".join(line.split()[:8] + line.split()[9:]) + "\n" for line in lines[1:]]
    elif kind == "time missing":
        lines[0] = lines[0].replace("time ", "")
        lines = lines[:1] + [" ".join(line.split()[1:]) + "\n" for line in lines[1:]]
    elif kind == "phase renamed":
        lines[0] = lines[0].replace("v(p7) ", "v(q7) ")
    elif kind == "phase renamed to a bare name":
        lines[0] = lines[0].replace("v(p7) ", "p7 ")
    elif kind == "time renamed":
        lines[0] = lines[0].replace("time ", "t ")
    elif kind == "phase named twice":
        lines[0] = lines[0].replace("v(ctrl) ", "v(p3) ")
    elif kind == "scale before every vector":
        names = lines[0].split()
        lines = [" ".join(f"time {name}" for name in names[1:]) + "\n"]
        lines += [" ".join(f"{line.split()[0]} {value}" for value in line.split()[1:]) + "\n"
                  for line in text.splitlines()[1:]]

    # time column
    elif kind == "time and phase swapped":
        lines = swap_columns(lines, 0, 8)
    elif kind == "time and supply swapped":
        lines = swap_columns(lines, 0, 32)
    elif kind == "time constant":
        lines = retime(lines, lambda time: np.full_like(time, 1e-9))
    elif kind == "time reversed":
        lines = lines[:1] + lines[:0:-1]
    elif kind == "time steps back":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif kind == "row repeated":
        lines.insert(middle, lines[middle])
    elif kind == "time before zero":
        lines = retime(lines, lambda time: time - 1e-9)

    # rows
    elif kind == "one row":
        lines = lines[:2]
    elif kind == "repeated header":
        lines.insert(middle, lines[0])
    elif kind == "commented row":
        lines[middle] = "#" + lines[middle]
    elif kind == "blank row":
        lines.insert(middle, "\n")
    elif kind in ("word in a row", "nan in a row", "inf in a row", "overflow in a row"):
        values = lines[-5].split()
        values[1] = {"word in a row": "ringing", "nan in a row": "nan", "inf in a row": "-inf",
                     "overflow in a row": "1e999"}[kind]
        lines[-5] = " ".join(values) + "\n"
    elif kind == "truncated last row":
        lines[-1] = lines[-1][:len(lines[-1]) // 2]
    elif kind == "last value cut short":
        lines[-1] = lines[-1].rstrip()[:-4]
    elif kind == "short row":
        lines[middle] = " ".join(lines[middle].split()[:-1]) + "\n"
    elif kind == "column dropped":
        lines = lines[:1] + [" ".join(line.split()[:-1]) + "\n" for line in lines[1:]]
    elif kind == "column added":
        lines = lines[:1] + [line.rstrip("\n") + " 0.0\n" for line in lines[1:]]
    else:
        raise AssertionError(f"no garble named {kind}")
    path.write_text("".join(lines))
    return path


# each garbled record with the fault its message must name
GARBLED = {
    "gzip": "gzip compressed",
    "bzip2": "bzip2 compressed",
    "xz": "xz compressed",
    "random bytes": "binary data, NUL byte at offset",
    "random bytes without NUL": "not a text record, byte 0x",
    "NUL bytes": "NUL byte at offset",
    "NUL padding": "NUL byte at offset",
    "non-ASCII byte": "not a text record, byte 0xb5",
    "empty": "empty file",
    "header only": "fewer than 2 rows",
    "no header": "no header, line 1 holds numbers",
    "blank header": "line 1 is blank",
    "phase missing": r"header lacks v\(p7\)$",
    "time missing": "header lacks time$",
    "phase renamed": r"header lacks v\(p7\)$",
    "phase renamed to a bare name": r"header lacks v\(p7\) and has unknown name p7$",
    "time renamed": "header lacks time and has unknown name t$",
    "phase named twice": r"header names v\(p3\) more than once$",
    "scale before every vector": "header names time more than once$",
    "time and phase swapped": "time does not rise at line",
    "time and supply swapped": "time does not rise at line 3 ",
    "time constant": "time does not rise at line 3 ",
    "time reversed": "time does not rise at line 3 ",
    "time steps back": "time does not rise at line",
    "row repeated": "time does not rise at line",
    "time before zero": "time starts at -1e-09 s, before zero",
    "one row": "fewer than 2 rows",
    "repeated header": "column time: cannot read 'time'",
    "commented row": "holds 34 values under 33 names",
    "blank row": "holds 0 values under 33 names",
    "word in a row": r"column v\(p0\): cannot read 'ringing'",
    "nan in a row": r"column v\(p0\): nan is not a finite number",
    "inf in a row": r"column v\(p0\): -inf is not a finite number",
    "overflow in a row": r"column v\(p0\): 1e999 is not a finite number",
    "truncated last row": "has no newline, the record is cut short",
    "last value cut short": "has no newline, the record is cut short",
    "short row": "holds 32 values under 33 names",
    "column dropped": "line 2 holds 32 values under 33 names",
    "column added": "line 2 holds 34 values under 33 names",
}


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        mode.analyse(tmp_path / "phases.dat")


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_file(tmp_path, kind):
    path = garble(tmp_path / "phases.dat", kind)
    with pytest.raises(ValueError, match=f"^{re.escape(str(path))}: .*({GARBLED[kind]})"):
        mode.analyse(path)


def test_one_phase_pair_ringing(tmp_path):
    time = np.arange(0, 12 / loop_frequency((0,), FUNDAMENTAL_DELAY_S), STEP_S)
    phases = np.full((mode.PHASES, len(time)), 0.6)
    phases[0] += 0.45 * np.sign(np.sin(2 * np.pi * loop_frequency((0,), FUNDAMENTAL_DELAY_S) * time))
    path = write(tmp_path / "phases.dat", time, phases)
    with pytest.raises(ValueError, match="no rising edge in the window passes on to the next phase"):
        mode.analyse(path)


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


def bad_record(path, kind):
    if kind == "missing":
        return path
    if kind == "too few crossings":
        return ring(path, 5.7, fronts=(7.5,))
    return garble(path, kind)


@pytest.mark.parametrize("kind", ["missing", "too few crossings", *GARBLED])
def test_script_fails(tmp_path, kind):
    good = ring(tmp_path / "good.dat", 12)
    bad = bad_record(tmp_path / "bad.dat", kind)
    run = script(good, bad)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"mode.py: {bad}: ")
    rows = [line.split()[0] for line in run.stdout.splitlines()[1:]]
    assert rows == [str(good)]


def test_script_reports_every_bad_file(tmp_path):
    first = garble(tmp_path / "first.dat", "gzip")
    second = garble(tmp_path / "second.dat", "time and phase swapped")
    good = ring(tmp_path / "good.dat", 12)
    run = script(first, good, second)
    assert run.returncode == 1
    assert [line.split(": ")[1] for line in run.stderr.splitlines()] == [str(first), str(second)]
    assert [line.split()[0] for line in run.stdout.splitlines()[1:]] == [str(good)]


def test_script_usage():
    run = script()
    assert run.returncode != 0
    assert "usage" in run.stderr


def signoff(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--signoff", *map(str, arguments)], capture_output=True,
                          text=True, env=env)


def figures(run):
    assert run.returncode == 0, run.stderr
    printed = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "=" and name not in printed
        printed[name] = float(value)
    return printed


def test_signoff_fundamental(tmp_path):
    printed = figures(signoff(ring(tmp_path / "phases.dat", 12)))
    assert printed.keys() == {"wavefronts", "mode_f_mhz"}
    assert printed["wavefronts"] == 1
    assert within(printed["mode_f_mhz"], loop_frequency((0,), FUNDAMENTAL_DELAY_S))


def test_signoff_third_harmonic(tmp_path):
    printed = figures(signoff(ring(tmp_path / "phases.dat", 36, EQUAL_THREE, HARMONIC_DELAY_S)))
    assert printed["wavefronts"] == 3
    assert within(printed["mode_f_mhz"], loop_frequency(EQUAL_THREE, HARMONIC_DELAY_S))


def test_signoff_stopped_ring_has_no_wavefront(tmp_path):
    path = level(tmp_path / "phases.dat", 1.2, 0.3)
    run = signoff(path)
    assert figures(run) == {"wavefronts": 0}
    assert run.stderr == f"mode.py: {path}: no wavefront moves, the ring is stopped\n"


def test_signoff_reads_the_signoff_folder(tmp_path):
    ring(tmp_path / "phases.dat", 12)
    printed = figures(signoff(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}))
    assert printed["wavefronts"] == 1


def test_signoff_without_a_record_fails():
    run = signoff(env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == "mode.py: no record named and SIGNOFF_DIR is not set\n"


# a quarter period of offset puts rising crossings at 2.25, 3.25 and 4.25 periods, so the last half of
# 4.3 periods holds three of them and that of 4.2 periods two
@pytest.mark.parametrize("periods, counted", [(4.3, 3), (4.2, 2)])
def test_signoff_window(tmp_path, periods, counted):
    path = ring(tmp_path / "phases.dat", periods, fronts=(7.5,))
    run = signoff("--window", 0.5, path)
    if counted == 3:
        assert figures(run)["wavefronts"] == 1
    else:
        assert run.returncode == 1
        assert run.stdout == ""
        assert run.stderr.startswith(f"mode.py: {path}: 0.900 V of swing but only 2 rising crossings")


@pytest.mark.parametrize("window", ["0", "-0.5", "1.01", "nan", "inf", "third"])
def test_signoff_bad_window_refused(tmp_path, window):
    run = signoff("--window", window, ring(tmp_path / "phases.dat", 12))
    assert run.returncode == 2
    assert run.stdout == ""


@pytest.mark.parametrize("kind", ["missing", "too few crossings", *GARBLED])
def test_signoff_bad_record_fails(tmp_path, kind):
    bad = bad_record(tmp_path / "phases.dat", kind)
    run = signoff(bad)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"mode.py: {bad}: ")
