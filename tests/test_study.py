import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import analyse  # noqa: E402

FAILED = "the measure t_first of the first crossing found nothing, so the ring did not start"


def printout(tmp_path, lines):
    path = tmp_path / "printout.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def measured(bench, corner, params, f_mhz, wavefronts=1):
    return f"{bench} {corner} {params}: swing=0.9, f_mhz={f_mhz:.4f}, wavefronts={wavefronts}, mode_f_mhz={f_mhz:.1f}"


def tuning_runs(tmp_path, f_of_vin, failed=None, wavefronts=None, missing=None):
    lines = ["# signoff sim study/study.toml vco --corner tt -D size=x8"]
    for vin in analyse.SEVENTEEN:
        if vin == missing:
            continue
        if vin == failed:
            lines.append(f"vco tt vin={vin}: {FAILED}")
        else:
            lines.append(measured("vco", "tt", f"vin={vin}", f_of_vin(vin), 3 if vin == wavefronts else 1))
    lines.append("Not a sign-off.")
    return analyse.read_runs(printout(tmp_path, lines))


def voltage_runs(tmp_path, states):
    lines = []
    for vring, state in states.items():
        if state == "failed":
            lines.append(f"voltage tt vring={vring}: {FAILED}")
        else:
            lines.append(measured("voltage", "tt", f"vring={vring}", 300 * vring, 1 if state == "runs" else 3))
    return analyse.read_runs(printout(tmp_path, lines))


# reading printouts

def test_good_printout(tmp_path):
    path = printout(tmp_path, [
        "# signoff sim study/study.toml vco -D size=x8",
        "vco tt p1=4.0 s1=1.0 vin=0.6: swing=0.94716, f_mhz=231.14, wavefronts=1, mode_f_mhz=231.1",
        "",
        "current ss_cold_low iring=60u vdd=1.2: swing=0.5, f_mhz=98.5, wavefronts=1, mode_f_mhz=98.4",
        f"vco ff_hot_high vin=0.2: {FAILED}",
        "Not a sign-off. 3 runs, 1 failed.",
    ])
    first, second, third = analyse.read_runs(path)

    assert (first.bench, first.corner, first.error) == ("vco", "tt", None)
    assert first.params == {"p1": 4.0, "s1": 1.0, "vin": 0.6}
    assert first.figures == {"swing": 0.94716, "f_mhz": 231.14, "wavefronts": 1.0, "mode_f_mhz": 231.1}
    assert first.runs()

    assert (second.bench, second.corner) == ("current", "ss_cold_low")
    assert second.params == pytest.approx({"iring": 60e-6, "vdd": 1.2}, rel=1e-12)
    assert second.runs()

    assert (third.bench, third.corner, third.params) == ("vco", "ff_hot_high", {"vin": 0.2})
    assert third.figures is None
    assert third.error == FAILED
    assert not third.runs()

    runs = [first, second, third]
    assert analyse.select(runs, bench="vco") == [first, third]
    assert analyse.select(runs, corner="ss_cold_low") == [second]

    # the current run has no vin, so it must not match one
    assert analyse.select(runs, vin=0.6) == [first]
    assert analyse.select(runs, iring=60e-6) == [second]


@pytest.mark.parametrize("line, fault", [
    ("vco tt vin=0.6 swing=0.9, f_mhz=231.1, wavefronts=1", "line 3 is no run of a bench"),
    ("vco tt vin=0.6: swing=0.9, f_mhz=fast, wavefronts=1", "line 3, figure f_mhz: cannot read 'fast'"),
    ("vco tt vin=0.6: swing=0.9, f_mhz=nan, wavefronts=1", "line 3, figure f_mhz: cannot read 'nan'"),
    ("vco tt vin=0.6: swing=0.9, f_mhz=1e999, wavefronts=1", "line 3, figure f_mhz: 1e999 is not a finite number"),
    ("vco tt vin=0.6: swing=0.9, f_mhz=231.1, f_mhz=231.2", "line 3 names f_mhz twice"),
    ("vco tt vin=high: swing=0.9, f_mhz=231.1, wavefronts=1", "line 3, parameter vin: cannot read 'high'"),
], ids=["no colon", "figure no number", "nan", "infinite", "figure twice", "parameter no number"])
def test_garbled_line_refused(tmp_path, line, fault):
    path = printout(tmp_path, ["# signoff sim", measured("vco", "tt", "vin=0.5", 240.0), line])
    with pytest.raises(ValueError, match=fault):
        analyse.read_runs(path)


@pytest.mark.parametrize("lines", [[], ["# signoff sim study/study.toml vco", "", "Not a sign-off. 0 runs."]],
                         ids=["empty", "comments only"])
def test_printout_without_runs_refused(tmp_path, lines):
    with pytest.raises(ValueError, match="no run in the printout"):
        analyse.read_runs(printout(tmp_path, lines))


def test_missing_printout_refused(tmp_path):
    with pytest.raises(OSError):
        analyse.read_runs(tmp_path / "absent.txt")


# tuning curves

@pytest.mark.parametrize("fault", ["failed", "wavefronts", "missing"])
def test_tuning_none_when_a_level_does_not_run(tmp_path, fault):
    runs = tuning_runs(tmp_path, lambda vin: 300 - 100 * vin, **{fault: 0.45})
    assert analyse.tuning(runs) is None
    assert analyse.curve(runs, "vin", "f_mhz", analyse.NINE) is not None


def test_curve_refuses_two_runs_at_one_level(tmp_path):
    runs = tuning_runs(tmp_path, lambda vin: 300 - 100 * vin)
    runs.append(runs[5])
    with pytest.raises(ValueError, match="2 runs at vin = 0.45"):
        analyse.curve(runs, "vin", "f_mhz", analyse.SEVENTEEN)


def test_tuning_straight_line(tmp_path):
    figures = analyse.tuning(tuning_runs(tmp_path, lambda vin: 300 - 100 * vin))
    assert figures == pytest.approx({"span_mhz": 80.0, "inl_pct": 0.0, "fmid_mhz": 240.0, "fmax_mhz": 280.0,
                                     "inl17_pct": 0.0}, abs=1e-9)


def test_tuning_parabola_by_hand(tmp_path):
    """f = 200 - 10 u + 0.3 u^2 with u = (vin - 0.6) / 0.1.

    The nine points have u from -4 to 4 in steps of 1, so u^2 averages 60 / 9 = 20 / 3 and the
    least-squares line is 202 - 10 u. The ends lie 0.3 x (16 - 20 / 3) = 2.8 MHz above it, the span is
    244.8 - 164.8 = 80 MHz and the INL 2.8 / 80 = 3.5 %.

    The seventeen points have u from -4 to 4 in steps of 0.5, so the squares of u sum to 102 and average
    6, and the line is 201.8 - 10 u. The ends lie 0.3 x (16 - 6) = 3 MHz above it and the INL is 3 / 80 = 3.75 %.
    """
    figures = analyse.tuning(tuning_runs(tmp_path, lambda vin: 200 - 100 * (vin - 0.6) + 30 * (vin - 0.6) ** 2))
    assert figures == pytest.approx({"span_mhz": 80.0, "inl_pct": 3.5, "fmid_mhz": 200.0, "fmax_mhz": 244.8,
                                     "inl17_pct": 3.75}, abs=1e-9)


def test_tuning_nine_points_skip_the_levels_between(tmp_path):
    """A bump of 1.02 MHz at 0.65 V on the line 200 - 10 u, a level that only the seventeen points hold.

    Over the seventeen points the squares of u sum to 102, so the bump lifts the mean by 1.02 / 17 = 0.06 MHz
    and the slope by 0.5 x 1.02 / 102 = 0.005 MHz per unit of u, and the line at u = 0.5 rises 0.0625 MHz and the bumped
    point lies 0.9575 MHz above it, 1.196875 % of the 80 MHz span. The ends move 0.04 and 0.08 MHz.
    """
    runs = tuning_runs(tmp_path, lambda vin: 200 - 100 * (vin - 0.6) + (1.02 if vin == 0.65 else 0))
    figures = analyse.tuning(runs)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl17_pct"] == pytest.approx(1.196875, abs=1e-9)


# lowest running voltage

@pytest.mark.parametrize("states, lowest", [
    ({0.5: "failed", 0.525: "wavefronts", 0.55: "runs", 0.575: "runs", 0.6: "runs"}, 0.55),
    ({0.5: "failed", 0.525: "runs", 0.55: "runs", 0.575: "failed", 0.6: "runs"}, 0.6),
    ({0.5: "runs", 0.525: "wavefronts", 0.55: "runs", 0.575: "runs", 0.6: "runs"}, 0.55),
], ids=["stops below 0.55 V", "stops in the middle", "runs again at the bottom"])
def test_lowest_running(tmp_path, states, lowest):
    assert analyse.lowest_running(voltage_runs(tmp_path, states)) == lowest


@pytest.mark.parametrize("states, fault", [
    ({0.5: "runs", 0.525: "runs", 0.55: "runs"}, "runs at the lowest ring voltage swept, 0.5 V"),
    ({0.5: "failed", 0.525: "runs", 0.55: "wavefronts"}, "does not run at the highest ring voltage, 0.55 V"),
    ({}, "no voltage-control run"),
], ids=["runs everywhere", "stops at the top", "no runs"])
def test_lowest_running_refused(tmp_path, states, fault):
    runs = voltage_runs(tmp_path, states) if states else []
    with pytest.raises(ValueError, match=fault):
        analyse.lowest_running(runs)


# ratio pick

def row(ratio, worst_inl_pct, headroom_v, corners=True):
    figures = {"tt": {"inl_pct": worst_inl_pct / 2}, "ss_cold_low": {"inl_pct": worst_inl_pct}}
    return {"ratio": ratio, "corners": figures if corners else None, "headroom_v": headroom_v}


def test_headroom_margin():
    assert analyse.headroom(1.2, 1.099) == pytest.approx(0.001, abs=1e-12)
    assert analyse.headroom(1.2, 1.101) == pytest.approx(-0.001, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1], ids=["best first", "best last"])
def test_pick_least_worst_corner(order):
    rows = [row(1, 2.0, 0.05), row(2, 2.5, 0.05)]
    rows[1]["corners"]["tt"]["inl_pct"] = 0.5
    assert analyse.pick(rows[::order])["ratio"] == 1


def test_pick_skips_rows_that_stop_or_lack_headroom():
    rows = [row(0.5, 0.5, 0.3, corners=False),
            row(1, 1.0, analyse.headroom(1.2, 1.101)),
            row(2, 3.0, analyse.headroom(1.2, 1.099)),
            row(3, 4.0, 0.2)]
    assert analyse.pick(rows)["ratio"] == 2


def test_pick_refused_without_eligible_row():
    with pytest.raises(ValueError, match="no ratio runs at every level and corner"):
        analyse.pick([row(0.5, 0.5, 0.3, corners=False), row(1, 1.0, -0.001)])


# second-order fit

def test_quadratic_by_hand():
    """y = 3 + 2 x - 5 x^2 from x = 0 to 1 runs from 3 to 0, so its chord is 3 - 3 x.

    The parabola lies 5 x (1 - x) above the chord, most at x = 0.5 by 1.25, which is c2 / 4 with
    c2 = -5. The bow is c2 (x1 - x0)^2 / 4 = -1.25, negative as the parabola bulges above its chord,
    and -1.25 / 3 is -41.667 % of the span.
    """
    x = np.linspace(0, 1, 11)
    figures = analyse.quadratic(x, 3 + 2 * x - 5 * x ** 2)
    assert figures == pytest.approx({"c0": 3.0, "c1": 2.0, "c2": -5.0, "bow_pct": -125 / 3, "residual_pct": 0.0},
                                    abs=1e-9)


@pytest.mark.parametrize("offset, slope", [(1.0, 2.0), (5.0, -4.0)], ids=["rising", "falling"])
def test_quadratic_straight_line(offset, slope):
    x = np.linspace(0.2, 1.0, 9)
    figures = analyse.quadratic(x, offset + slope * x)
    assert figures == pytest.approx({"c0": offset, "c1": slope, "c2": 0.0, "bow_pct": 0.0, "residual_pct": 0.0},
                                    abs=1e-9)


def sized_row(ratio, inl, fmid=150.0, span=150.0):
    figures = {"inl_pct": inl, "fmid_mhz": fmid, "span_mhz": span}
    return {"ratio": ratio, "corners": {"tt": figures, "ss": dict(figures)}, "headroom_v": 0.05}


def test_pick_for_sizes_takes_the_least_inl_among_rows_that_reach_the_targets():
    rows = [sized_row(2.0, 0.29), sized_row(2.5, 0.25, span=119.9), sized_row(3.0, 0.31)]
    assert analyse.pick_for_sizes(rows, 120, 120)["ratio"] == 2.0
    assert analyse.pick_for_sizes(list(reversed(rows)), 120, 120)["ratio"] == 2.0
    assert analyse.pick(rows)["ratio"] == 2.5


def test_pick_for_sizes_keeps_a_row_just_at_the_targets_and_drops_one_just_under():
    rows = [sized_row(2.0, 0.29, fmid=120.0, span=120.0), sized_row(2.5, 0.25, fmid=119.99)]
    assert analyse.pick_for_sizes(rows, 120, 120)["ratio"] == 2.0


def test_pick_for_sizes_refuses_when_no_row_reaches_the_targets():
    with pytest.raises(ValueError):
        analyse.pick_for_sizes([sized_row(2.0, 0.29, span=100.0)], 120, 120)
