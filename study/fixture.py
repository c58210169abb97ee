#!/usr/bin/env python3
import sys
from pathlib import Path

import analyse

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "study" / "records"
TABLE = ROOT / "src" / "sizing" / "vco_ring.csv"
# the typical sweep runs at every point; the headroom sweep goes down to where the ring stops, and its
# points below 0.6 V, where the ring runs at under 4 MHz, stay out of the table, since the fits of the
# sizing module cannot follow three decades of frequency and need no point below the headroom limit
SOURCES = [("voltage_x8_tt.txt", False), ("voltage_x8_ss_cold_low.txt", True)]
FLOOR_V = 0.6


def table():
    lines = ["# written by study/fixture.py from the study's voltage-control records, do not edit",
             "# the extracted vco_ring at the study's size, 12 fF on every phase, from these runs:"]
    rows = []
    for name, stops in SOURCES:
        path = RECORDS / name
        command = analyse.record.text_of(path).splitlines()[0]
        lines.append(f"#   {command.lstrip('# ')}")
        runs = analyse.read_runs(path)
        if stops:
            lowest = analyse.lowest_running(runs)
            if lowest > FLOOR_V:
                raise ValueError(f"{path}: the ring stops at {lowest} V, above the table's floor")
            runs = [run for run in runs if run.params["vring"] > FLOOR_V - analyse.SAME]
        elif not all(run.runs() for run in runs):
            raise ValueError(f"{path}: a run of the typical sweep fails")
        for run in sorted(runs, key=lambda run: run.params["vring"]):
            rows.append(f"{run.corner},{run.params['vring']:g},{run.figures['f_mhz']:.6g},{run.figures['idd_ua']:.6g}")
    return "\n".join(lines + ["corner,vring_v,f_mhz,idd_ua"] + rows) + "\n"


if __name__ == "__main__":
    text = table()
    if "--check" in sys.argv[1:]:
        if TABLE.read_text() != text:
            sys.exit(f"fixture.py: {TABLE} differs from what the records give; run python3 study/fixture.py")
        sys.exit(0)
    TABLE.write_text(text)
