import gzip
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "inl.py"
sys.path.insert(0, str(SCRIPT.parent))

import inl  # noqa: E402

VIN = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
STEPS = [-4, -3, -2, -1, 0, 1, 2, 3, 4]
LINE = [240.0, 230.0, 220.0, 210.0, 200.0, 190.0, 180.0, 170.0, 160.0]
PARABOLA = [244.8, 232.7, 221.2, 210.3, 200.0, 190.3, 181.2, 172.7, 164.8]


def write(path, vin, f):
    lines = ["# vin in V, f in MHz\n"] + [f"{float(v)!r} {float(x)!r}\n" for v, x in zip(vin, f)]
    path.write_text("".join(lines))
    return path


def script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(run, status=0):
    assert run.returncode == status, run.stderr
    printed = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "=" and name not in printed
        printed[name] = float(value)
    assert list(printed) == ["span_mhz", "inl_pct", "fmid_mhz", "fmax_mhz"]
    return printed


def refused(run, path, fault):
    assert run.returncode == 2
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"inl.py: {path}: "), lines[0]
    assert re.search(fault, lines[0]), lines[0]


def test_parabola_by_hand(tmp_path):
    """f = 200 - 10 u + 0.3 u^2 with u = (vin - 0.6) / 0.1 running from -4 to 4.

    The odd powers of u sum to zero over the nine points and u^2 averages 60 / 9 = 20 / 3, so the
    least-squares line is 200 + 0.3 x 20 / 3 - 10 u = 202 - 10 u. The end points lie
    0.3 x (16 - 20 / 3) = 2.8 MHz above it and the middle one 2 MHz below. The span is
    244.8 - 164.8 = 80 MHz and the INL 2.8 / 80 = 3.5 %.
    """
    assert PARABOLA == pytest.approx([200 - 10 * u + 0.3 * u * u for u in STEPS], abs=1e-12)
    expected = {"span_mhz": 80.0, "inl_pct": 3.5, "fmid_mhz": 200.0, "fmax_mhz": 244.8}
    assert inl.fit(VIN, PARABOLA) == pytest.approx(expected, abs=1e-9)
    assert figures(script(write(tmp_path / "curve.txt", VIN, PARABOLA))) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("f", [LINE, LINE[::-1]], ids=["falling", "rising"])
def test_span_is_a_magnitude(tmp_path, f):
    printed = figures(script(write(tmp_path / "curve.txt", VIN, f)))
    assert printed["span_mhz"] == 80.0
    assert printed["inl_pct"] == 0.0
    assert printed["fmid_mhz"] == 200.0
    assert printed["fmax_mhz"] == 240.0


def test_inputs_beyond_the_tuning_range(tmp_path):
    vin = [0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2]
    f = [260.0, 245.0, 230.0, 215.0, 200.0, 185.0, 170.0, 155.0, 140.0]
    printed = figures(script(write(tmp_path / "curve.txt", vin, f)))
    assert printed["span_mhz"] == 120.0
    assert printed["fmid_mhz"] == 200.0


def test_any_order(tmp_path):
    order = np.random.default_rng(3).permutation(len(VIN))
    shuffled = figures(script(write(tmp_path / "curve.txt", np.array(VIN)[order], np.array(PARABOLA)[order])))
    assert shuffled == pytest.approx({"span_mhz": 80.0, "inl_pct": 3.5, "fmid_mhz": 200.0, "fmax_mhz": 244.8})


# a bump of e on the middle point of the line moves the mean by e / 9 and leaves the slope, so the point
# keeps 8 e / 9 of it: 1.359 gives 1.208 MHz, 1.51 % of 80 MHz, and 1.341 gives 1.192 MHz, 1.49 %
@pytest.mark.parametrize("bump, status, expected", [(1.359, 1, 1.51), (1.341, 0, 1.49)],
                         ids=["just past 1.5 %", "just under 1.5 %"])
def test_limit(tmp_path, bump, status, expected):
    f = list(LINE)
    f[4] += bump
    run = script(write(tmp_path / "curve.txt", VIN, f), "--max", 1.5)
    assert figures(run, status)["inl_pct"] == pytest.approx(expected, abs=1e-4)
    if status:
        assert run.stderr == f"inl.py: {tmp_path / 'curve.txt'}: inl_pct 1.5100 exceeds 1.5\n"
    else:
        assert run.stderr == ""


# a bump of e on an end point of the line moves the mean by e / 9 and the line at that end by
# 16 e / 60, so the point keeps e (1 - 1/9 - 4/15) = 28 e / 45, 2.8 MHz for e = 4.5, and its neighbour
# 14 e / 45, 1.4 MHz, while the span grows to 84.5 MHz or shrinks to 75.5 MHz
@pytest.mark.parametrize("order", ["rising vin", "falling vin"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above the line", "below the line"])
@pytest.mark.parametrize("end", [0, -1], ids=["at 0.2 V", "at 1 V"])
def test_worst_point_at_either_end(tmp_path, order, sign, end):
    f = list(LINE)
    f[end] += sign * 4.5
    vin = list(VIN)
    if order == "falling vin":
        vin, f = vin[::-1], f[::-1]
    wider = sign == (1 if end == 0 else -1)
    expected = 100 * 2.8 / 84.5 if wider else 100 * 2.8 / 75.5

    path = write(tmp_path / "curve.txt", vin, f)
    first_in_list = (end == 0) == (order == "rising vin")
    worst_line = path.read_text().splitlines()[1 if first_in_list else -1]
    assert float(worst_line.split()[1]) in (LINE[end] + 4.5, LINE[end] - 4.5)

    printed = figures(script(path))
    assert printed["span_mhz"] == pytest.approx(84.5 if wider else 75.5)
    assert printed["inl_pct"] == pytest.approx(expected, abs=1e-4)
    assert inl.fit(vin, f)["inl_pct"] == pytest.approx(expected, rel=1e-12)


def folder(path):
    path.mkdir()
    return path


def empty(path):
    path.write_text("")
    return path


def compressed(path):
    path.write_bytes(gzip.compress(b"0.2 240\n0.6 200\n1.0 160\n"))
    return path


def replaced(path, index, line):
    lines = write(path, VIN, LINE).read_text().splitlines(keepends=True)
    lines[index] = line
    path.write_text("".join(lines))
    return path


BAD = {
    "missing": (lambda path: path, "No such file or directory$"),
    "folder": (folder, "Is a directory$"),
    "empty": (empty, "0 points, and a fit needs at least 3"),
    "gzip": (compressed, "gzip compressed"),
    "garbled number": (lambda path: replaced(path, 5, "0.6 2OO.0\n"), r"line 6, column f_mhz: cannot read '2OO.0'"),
    "header": (lambda path: replaced(path, 0, "vin f_mhz\n"), "line 1, column vin: cannot read 'vin'"),
    "third field": (lambda path: replaced(path, 5, "0.6 200.0 1\n"), "line 6 holds 3 fields"),
    "trailing comment": (lambda path: replaced(path, 5, "0.6 200.0 # mid\n"), "line 6 holds 4 fields"),
    "nan": (lambda path: replaced(path, 5, "0.6 nan\n"), "line 6, column f_mhz: nan is not a finite number"),
    "infinity": (lambda path: replaced(path, 3, "inf 220\n"), "line 4, column vin: inf is not a finite number"),
    "too few points": (lambda path: write(path, [0.2, 0.6], [240.0, 200.0]), "2 points, and a fit needs at least 3"),
    "repeated vin": (lambda path: replaced(path, 6, "0.60 190.0\n"), "vin 0.6 V is given more than once"),
    "no mid point": (lambda path: replaced(path, 5, "0.65 195.0\n"), "no point at vin = 0.6 V"),
    "zero span": (lambda path: write(path, [0.2, 0.6, 1.0], [200.0, 210.0, 200.0]), "zero span"),
}


@pytest.mark.parametrize("kind", BAD)
def test_bad_input_refused(tmp_path, kind):
    make, fault = BAD[kind]
    path = make(tmp_path / "curve.txt")
    refused(script(path), path, fault)


@pytest.mark.parametrize("limit", ["-1", "nan", "inf", "much"])
def test_bad_limit_refused(tmp_path, limit):
    run = script(write(tmp_path / "curve.txt", VIN, LINE), "--max", limit)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("inl.py: argument --max: ")
    assert len(run.stderr.splitlines()) == 1


@pytest.mark.parametrize("vin, f, fault", [
    (VIN, LINE[:-1], "9 inputs and 8 frequencies do not pair up"),
    (VIN, LINE[:4] + [float("nan")] + LINE[5:], "not a finite number"),
    (VIN[:4] + [VIN[3]] + VIN[5:], LINE, "vin 0.5 V is given more than once"),
])
def test_fit_refuses(vin, f, fault):
    with pytest.raises(ValueError, match=fault):
        inl.fit(vin, f)
