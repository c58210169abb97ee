#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import inl  # noqa: E402
import record  # noqa: E402

NINE = [round(0.2 + 0.1 * k, 3) for k in range(9)]
SEVENTEEN = [round(0.2 + 0.05 * k, 3) for k in range(17)]
HEADROOM_V = 0.1
HEADROOM_CORNER = "ss_cold_low"
SAME = 1e-6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
LINE = re.compile(r"(\w+) (\w+)((?: [\w.]+=[^\s:=]+)*): (.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")
SUMMARY = re.compile(r"\w+ \w+(?: [\w.]+=[^\s:=]+)* mismatch: ")


class Run:
    def __init__(self, bench, corner, params, figures, error):
        self.bench = bench
        self.corner = corner
        self.params = params
        self.figures = figures
        self.error = error

    def runs(self):
        """True for a run that measured one wavefront and whose counter agrees with its deck."""
        if self.error is not None:
            return False
        return self.figures.get("wavefronts") == 1


def number_of(text, place):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{place}: cannot read '{text}'")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1)
    if not math.isfinite(value):
        raise ValueError(f"{place}: {text} is not a finite number")
    return value


def read_runs(path):
    """The runs that one signoff sim printout holds, in its order."""
    runs = []
    for number, line in enumerate(record.text_of(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line.startswith("Not a sign-off."):
            continue

        # the spread over mismatch samples and the verdicts of rows, which the sample lines repeat
        if SUMMARY.match(line) or line.startswith("row "):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise ValueError(f"line {number} is no run of a bench")
        bench, corner, params_text, rest = match.groups()
        params = {}
        for item in params_text.split():
            name, value = item.split("=")
            params[name] = number_of(value, f"line {number}, parameter {name}")

        pairs = [item.strip() for item in rest.split(",")]
        if all(FIGURE.fullmatch(pair) for pair in pairs):
            figures = {}
            for pair in pairs:
                name, value = FIGURE.fullmatch(pair).groups()
                if name in figures:
                    raise ValueError(f"line {number} names {name} twice")
                figures[name] = number_of(value, f"line {number}, figure {name}")
            runs.append(Run(bench, corner, params, figures, None))
        else:
            runs.append(Run(bench, corner, params, None, rest))
    if not runs:
        raise ValueError("no run in the printout")
    return runs


def select(runs, bench=None, corner=None, **params):
    chosen = []
    for run in runs:
        if bench is not None and run.bench != bench:
            continue
        if corner is not None and run.corner != corner:
            continue
        if not all(abs(run.params.get(name, math.nan) - value) < SAME for name, value in params.items()):
            continue
        chosen.append(run)
    return chosen


def curve(runs, variable, figure, levels):
    """The figure at each level of the variable, or None when a level is missing, stopped or failed."""
    points = []
    for level in levels:
        found = [run for run in runs if abs(run.params.get(variable, math.nan) - level) < SAME]
        if len(found) > 1:
            raise ValueError(f"{len(found)} runs at {variable} = {level}")
        if not found or not found[0].runs() or figure not in found[0].figures:
            return None
        points.append(found[0].figures[figure])
    return np.array(points)


def tuning(runs, seventeen=True):
    """Nine-point figures of one corner's tuning curve, with the seventeen-point INL where the runs hold
    those levels, or None when the ring stops or a level is missing."""
    levels = SEVENTEEN if seventeen else NINE
    points = curve(runs, "vin", "f_mhz", levels)
    if points is None:
        return None
    nine = np.array([points[levels.index(level)] for level in NINE])
    result = inl.fit(NINE, nine)
    if seventeen:
        result["inl17_pct"] = inl.fit(SEVENTEEN, points)["inl_pct"]
    return result


def headroom(vring_at_top, lowest_running_v):
    return vring_at_top - lowest_running_v - HEADROOM_V


def lowest_running(runs):
    """Lowest ring voltage of a voltage sweep above which every point runs with one wavefront."""
    levels = sorted({run.params["vring"] for run in runs}, reverse=True)
    if not levels:
        raise ValueError("no voltage-control run")
    lowest = None
    for level in levels:
        if not all(run.runs() for run in runs if abs(run.params["vring"] - level) < SAME):
            break
        lowest = level
    if lowest is None:
        raise ValueError(f"the ring does not run at the highest ring voltage, {levels[0]} V")
    if lowest == levels[-1]:
        raise ValueError(f"the ring runs at the lowest ring voltage swept, {lowest} V, so its limit lies lower")
    return lowest


def pick(table):
    """The ratio with the least worst-corner INL among those that run everywhere and keep the headroom."""
    eligible = [row for row in table if row["corners"] is not None and row["headroom_v"] >= 0]
    if not eligible:
        raise ValueError("no ratio runs at every level and corner and keeps the headroom")
    return min(eligible, key=lambda row: max(figures["inl_pct"] for figures in row["corners"].values()))


def pick_for_sizes(table, fmid_mhz, span_mhz):
    """As pick, among the ratios whose fmid and span also reach the sizes' targets at every corner."""
    meeting = [row for row in table if row["corners"] is not None
               and all(figures["fmid_mhz"] >= fmid_mhz and figures["span_mhz"] >= span_mhz
                       for figures in row["corners"].values())]
    if not meeting:
        raise ValueError(f"no ratio reaches fmid {fmid_mhz} MHz and span {span_mhz} MHz at every corner")
    return pick(meeting)


def quadratic(x, y):
    """Second-order fit and its bow, c2 (x1 - x0)^2 / 4 in % of the span: how far the chord lies above the
    parabola at the middle of the range, positive for an upward curvature and negative for a downward one."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    c2, c1, c0 = np.polyfit(x, y, 2)
    span = abs(y[-1] - y[0])
    bow = c2 * (x[-1] - x[0]) ** 2 / 4
    return {"c0": c0, "c1": c1, "c2": c2, "bow_pct": 100 * bow / span,
            "residual_pct": 100 * np.abs(np.polyval([c2, c1, c0], x) - y).max() / span}


BOLTZMANN = 1.380649e-23
NOISE_TEMP_K = 300.15
CORNERS = ["tt", "ss", "ff"]
FMID_TARGET_MHZ = 120
SPAN_TARGET_MHZ = 120


def noise_nv(r1_ohm, r2_ohm):
    return 1e9 * math.sqrt(4 * BOLTZMANN * NOISE_TEMP_K * r1_ohm * (1 + r1_ohm / r2_ohm))


def fingers(count_series, count_parallel):
    series = int(round(count_series))
    parallel = int(round(count_parallel))
    return f"{series}/{parallel}" if parallel > 1 else f"{series}"


def ratio_rows(size, seventeen=True):
    """One row a ratio: resistors, noise, the figures of each corner and the headroom at the top of the range."""
    lowest = lowest_running(read_runs(RECORDS / "voltage_x8_ss_cold_low.txt")) if size == "x8" else None
    rows = []
    for path in sorted(RECORDS.glob(f"ratio_{size}_*.txt"), key=lambda path: float(path.stem.split("_")[-1])):
        ratio = float(path.stem.split("_")[-1])
        runs = read_runs(path)
        corners = {corner: tuning(select(runs, corner=corner), seventeen) for corner in CORNERS}
        sample = next(run for run in select(runs, corner="tt") if run.error is None)
        row = {"ratio": ratio, "params": sample.params,
               "r1_ohm": sample.figures["r1_ohm"], "r2_ohm": sample.figures["r2_ohm"],
               "figures": corners,
               "corners": None if any(figures is None for figures in corners.values()) else corners}
        top = read_runs(RECORDS / f"headroom_{size}_{path.stem.split('_')[-1]}.txt")
        if len(top) != 1:
            raise ValueError(f"headroom record of ratio {ratio} holds {len(top)} runs")
        row["vring_top_v"] = top[0].figures["vring_v"] if top[0].runs() else None
        if lowest is not None and row["vring_top_v"] is not None:
            row["headroom_v"] = headroom(row["vring_top_v"], lowest)
        else:
            row["headroom_v"] = -math.inf
        rows.append(row)
    return rows, lowest


def cell(value, digits, unit):
    return "stops" if value is None else f"{value:.{digits}f} {unit}"


def ratio_tables(size, seventeen=True):
    rows, lowest = ratio_rows(size, seventeen)
    lines = ["| R1/R2 | R1 (fingers, ohm) | R2 (fingers, ohm) | noise (nV/sqrt(Hz)) | ring voltage at 1.0 V, ss_cold_low | headroom margin | worst INL, 9 points |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        params = row["params"]
        worst = None if row["corners"] is None else max(figures["inl_pct"] for figures in row["corners"].values())
        margin = "" if row["headroom_v"] == -math.inf else f"{1000 * row['headroom_v']:+.0f} mV"
        lines.append(f"| {row['ratio']:g} | {fingers(params['s1'], params['p1'])}, {row['r1_ohm']:.1f} "
                     f"| {fingers(params['s2'], params['p2'])}, {row['r2_ohm']:.1f} "
                     f"| {noise_nv(row['r1_ohm'], row['r2_ohm']):.2f} | {cell(row['vring_top_v'], 3, 'V')} | {margin} "
                     f"| {cell(worst, 2, '%')} |")
    lines += ["", "| R1/R2 | corner | fmid (MHz) | span (MHz) | fmax (MHz) | INL, 9 points | INL, 17 points |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        for corner, figures in row["figures"].items():
            if figures is None:
                lines.append(f"| {row['ratio']:g} | {corner} | stops | | | | |")
                continue
            inl17 = f"{figures['inl17_pct']:.2f} %" if "inl17_pct" in figures else ""
            lines.append(f"| {row['ratio']:g} | {corner} | {figures['fmid_mhz']:.1f} | {figures['span_mhz']:.1f} "
                         f"| {figures['fmax_mhz']:.1f} | {figures['inl_pct']:.2f} % | {inl17} |")
    return "\n".join(lines), rows, lowest


def control_table():
    sweeps = [("voltage", "vring", "f_mhz", "f against the ring voltage", 1),
              ("current", "idd_ua", "f_mhz", "f against the ring current", 1e-3),
              ("resistive", "vin", "vctrl_v", "v(ctrl) against vin", 1),
              ("resistive", "vin", "f_mhz", "f against vin", 1)]
    lines = ["| control | curve | view | points | range | bow | residual of the fit | INL of a line |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for bench, variable, figure, label, scale in sweeps:
        for view in ["schematic", "extracted"]:
            name = f"{bench}_x8_tt" + ("_schematic" if view == "schematic" else "")
            runs = [run for run in read_runs(RECORDS / f"{name}.txt") if run.runs()]
            if bench == "voltage":
                runs = [run for run in runs if 0.6 - SAME <= run.params["vring"] <= 1.2 + SAME]
            x = [run.params[variable] if variable in run.params else run.figures[variable] for run in runs]
            y = [run.figures[figure] for run in runs]
            order = np.argsort(x)
            x = np.array(x)[order] * scale
            y = np.array(y)[order]
            fit = quadratic(x, y)
            line = np.polyfit(x, y, 1)
            straight = 100 * np.abs(np.polyval(line, x) - y).max() / abs(y[-1] - y[0])
            unit = {"vring": "V", "idd_ua": "mA", "vin": "V"}[variable]
            lines.append(f"| {bench} | {label} | {view} | {len(x)} | {x[0]:.3g} to {x[-1]:.3g} {unit} "
                         f"| {fit['bow_pct']:+.2f} % | {fit['residual_pct']:.2f} % | {straight:.2f} % |")
    return "\n".join(lines)


def step_table():
    runs = read_runs(RECORDS / "step_x8.txt")
    lines = ["| corner | steps a period | fmid (MHz) | INL, 9 points | fmid moved | INL moved |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        before = None
        for steps in [300, 600, 1200]:
            figures = tuning(select(runs, corner=corner, steps=steps), seventeen=False)
            moved = ""
            if before is not None:
                moved = (f"| {100 * (figures['fmid_mhz'] / before['fmid_mhz'] - 1):+.3f} % "
                         f"| {figures['inl_pct'] - before['inl_pct']:+.3f} points")
            else:
                moved = "| | "
            lines.append(f"| {corner} | {steps} | {figures['fmid_mhz']:.2f} | {figures['inl_pct']:.3f} % {moved} |")
            before = figures
    return "\n".join(lines)


def pair_summary(name):
    """Sigma and mean of the mismatch and the spread of each VCO's fmid and current over the samples."""
    runs = [run for run in read_runs(RECORDS / name) if "sample" in run.params]
    if not runs:
        raise ValueError(f"{name} holds no sample")
    failed = [run for run in runs if run.error is not None]
    if failed:
        raise ValueError(f"{name}: sample {int(failed[0].params['sample'])} failed")
    values = {figure: np.array([run.figures[figure] for run in runs])
              for figure in ["mismatch_pct", "fa_mhz", "fb_mhz", "idda_ma", "iddb_ma"]}
    return {"samples": len(runs), "sigma_pct": np.std(values["mismatch_pct"], ddof=1),
            "mean_pct": values["mismatch_pct"].mean(), **values}


def pair_table():
    total = pair_summary("pair_x8.txt")
    rings = pair_summary("pair_x8_rings.txt")
    share = math.sqrt(max(total["sigma_pct"] ** 2 - rings["sigma_pct"] ** 2, 0))
    lines = ["| run | samples | sigma of mismatch_pct | mean | fmid of A and B | supply current of A and B |",
             "| --- | --- | --- | --- | --- | --- |"]
    for label, summary in [("rings and resistors", total), ("rings alone (resistors without mismatch)", rings)]:
        frequencies = np.concatenate([summary["fa_mhz"], summary["fb_mhz"]])
        currents = np.concatenate([summary["idda_ma"], summary["iddb_ma"]])
        lines.append(f"| {label} | {summary['samples']} | {summary['sigma_pct']:.3f} % | {summary['mean_pct']:+.3f} % "
                     f"| {frequencies.min():.1f} to {frequencies.max():.1f} MHz "
                     f"| {currents.min():.3f} to {currents.max():.3f} mA |")
    lines.append(f"\nresistors alone, as the root of the difference of the squares: {share:.3f} %")
    return "\n".join(lines)


def powerup_table(names):
    lines = ["| record | runs | one wavefront | frequency after the start |", "| --- | --- | --- | --- |"]
    for name in names:
        runs = [run for run in read_runs(RECORDS / name) if "sample" in run.params or "vin" in run.params]
        good = [run for run in runs if run.runs()]
        frequencies = [run.figures["mode_f_mhz"] for run in good]
        spread = f"{min(frequencies):.1f} to {max(frequencies):.1f} MHz" if frequencies else ""
        lines.append(f"| {name.removesuffix('.txt')} | {len(runs)} | {len(good)} | {spread} |")
    return "\n".join(lines)


CROSSINGS = ["ff_cold_high", "ff_hot_high", "ff_hot_low", "ss_cold_low", "ss_low_res", "ff_high_res"]


def sizes_table(ratio):
    runs = read_runs(RECORDS / f"ratio_x8_{ratio}.txt") + read_runs(RECORDS / "crossings_x8.txt")
    lines = ["| corner | fmid (MHz) | span (MHz) | fmax (MHz) | INL, 9 points | current at 0.6 V | from vin at 0.6 V "
             "| ring voltage at 1.0 V |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS + CROSSINGS:
        selected = select(runs, corner=corner)
        figures = tuning(selected)
        if figures is None:
            lines.append(f"| {corner} | stops | | | | | | |")
            continue
        middle = select(selected, vin=0.6)[0].figures
        top = select(selected, vin=1.0)[0].figures
        lines.append(f"| {corner} | {figures['fmid_mhz']:.1f} | {figures['span_mhz']:.1f} | {figures['fmax_mhz']:.1f} "
                     f"| {figures['inl_pct']:.2f} % | {middle['idd_ua']:.0f} uA | {middle['iin_ua']:.0f} uA "
                     f"| {top['vring_v']:.3f} V |")
    return "\n".join(lines)


RECORDS = ROOT / "study" / "records"


def main():
    parser = argparse.ArgumentParser(prog="analyse.py")
    parser.add_argument("table", choices=["control", "ratio_x8", "ratio_x4", "step", "pair", "powerup", "sizes"])
    options = parser.parse_args()
    try:
        if options.table == "control":
            print(control_table())
        elif options.table == "step":
            print(step_table())
        elif options.table == "sizes":
            print(sizes_table(2))
        elif options.table == "pair":
            print(pair_table())
        elif options.table == "powerup":
            print(powerup_table(["powerup_x8.txt", "powerup_x8_seeded.txt", "powerup_x8_seeded_cold.txt"]))
        else:
            text, rows, lowest = ratio_tables(options.table.split("_")[1], options.table == "ratio_x8")
            print(text)
            if lowest is not None:
                best = pick(rows)
                sized = pick_for_sizes(rows, FMID_TARGET_MHZ, SPAN_TARGET_MHZ)
                print(f"\nlowest running ring voltage at ss_cold_low: {lowest:.3f} V; "
                      f"least worst-corner INL with the headroom: R1/R2 = {best['ratio']:g}; "
                      f"the same among the ratios that reach fmid and span of {FMID_TARGET_MHZ} MHz: "
                      f"R1/R2 = {sized['ratio']:g}")
    except (OSError, ValueError) as error:
        print(f"analyse.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
