#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GLADE = ROOT / "target" / "release" / "glade"
sys.path.insert(0, str(ROOT / "scripts"))

import mode  # noqa: E402

STAGES = mode.STAGES
FIGURE = re.compile(r"(\w+) = (\S+)")
SUFFIX = {"n": 1e-9, "u": 1e-6, "k": 1e3, "M": 1e6, "G": 1e9}


class Refusal(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([nukMG]?)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"cannot read '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1)


def target(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not NOISE:FMID")
    return parts[0], parts[1], number(parts[1])


def figures_of(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise Refusal(f"{source}: line {number} is no 'name = value': {line!r}")
        name, value = match.groups()
        if name in figures:
            raise Refusal(f"{source}: line {number} names {name} twice")
        figures[name] = value
    return figures


def sized(noise, fmid):
    if not GLADE.is_file():
        raise Refusal(f"{GLADE} is missing; build it with cargo build --release --locked")
    run = subprocess.run([str(GLADE), "size", "--noise", noise, "--fmid", fmid], capture_output=True, text=True)
    if run.returncode != 0:
        raise Refusal(f"glade size --noise {noise} --fmid {fmid} exits {run.returncode}: {run.stderr.strip()}")
    figures = figures_of(run.stdout, f"glade size --noise {noise} --fmid {fmid}")
    wanted = ["r1_fingers", "r1_joined", "r2_fingers", "r2_joined", "stages", "stages_exact", "fmid_mhz"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise Refusal(f"glade size --noise {noise} --fmid {fmid} prints no {', '.join(missing)}")
    if int(figures["stages"]) != STAGES:
        raise Refusal(f"glade size --noise {noise} --fmid {fmid} picks {figures['stages']} stages, "
                      f"and the simulated ring has {STAGES}")
    return figures


def resistor(name, first, second, fingers, joined):
    """SPICE lines of a resistor of whole unit fingers, each its own rppd."""
    if not re.fullmatch(r"[1-9][0-9]*", fingers):
        raise Refusal(f"{name} has {fingers!r} fingers")
    count = int(fingers)
    if joined == "parallel":
        return [f"x{name}_{k} {first} {second} 0 rppd w=1u l=8u" for k in range(1, count + 1)]
    if joined == "series":
        nodes = [first] + [f"{name}_{k}" for k in range(1, count)] + [second]
        return [f"x{name}_{k} {nodes[k - 1]} {nodes[k]} 0 rppd w=1u l=8u" for k in range(1, count + 1)]
    raise Refusal(f"{name} is joined '{joined}', neither parallel nor series")


def deck(header, netlist, sizing):
    phases = [f"p{j}" for j in range(2 * STAGES)]
    lines = [
        "resistive-input VCO of the study ring with the resistors that glade size picks",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdd 0 {vdd}",
        "vstart start 0 pwl(0 0 1n 0 1.05n {vdd})",
        "vinput vin 0 0.6",
        *resistor("r1", "vin", "ctrl", sizing["r1_fingers"], sizing["r1_joined"]),
        *resistor("r2", "ctrl", "0", sizing["r2_fingers"], sizing["r2_joined"]),
        f"xring {' '.join(phases)} start vdd ctrl 0 vco_ring",
        *[f"c{j} p{j} 0 12f" for j in range(2 * STAGES)],
        ".control",
        "set num_threads=1",
        "tran 20p 41n",
        "let diff = v(p0) - v(p15)",
        "meas tran swing max diff from=1n to=41n",
        "let level = 0.6 * swing",
        "set threshold = $&level",
        "meas tran t_first when diff=$threshold rise=2 from=1n to=41n",
        "meas tran t_next when diff=$threshold rise=3 from=1n to=41n",
        "let period = t_next - t_first",
        "let step = period / 600",
        "let stop = 1n + 7 * period",
        "set step = $&step",
        "set stop = $&stop",
        "tran $step $stop",
        "let diff = v(p0) - v(p15)",
        "meas tran t_start when diff=$threshold rise=2 from=1n to=$stop",
        "meas tran t_end when diff=$threshold rise=6 from=1n to=$stop",
        "let f_mhz = 4 / (t_end - t_start) / 1e6",
        "print f_mhz",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise Refusal(f"ngspice fails on {path}, see {name}.log")
    found = re.findall(r"^f_mhz\s+=\s+(\S+)", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise Refusal(f"ngspice prints {len(found)} values of f_mhz for {path}, see {name}.log")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise Refusal(f"ngspice gives f_mhz = {found[0]} for {path}")
    return value


def stage_offset(stages_exact, fmid_target_mhz, f_simulated_mhz):
    """Simulated stage count for the target, from f in inverse proportion to N, less the predicted one."""
    return STAGES * f_simulated_mhz / fmid_target_mhz - stages_exact


def main():
    parser = argparse.ArgumentParser(prog="sizing_check.py")
    parser.add_argument("--target", type=target, action="append", required=True,
                        help="NOISE:FMID as glade size takes them, such as 5.5n:200M")
    options = parser.parse_args()

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not os.environ.get("SIGNOFF_DIR") or not header or not netlist:
            raise Refusal("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's folder and files")

        figures = {}
        for index, (noise, fmid_text, fmid_hz) in enumerate(options.target, start=1):
            sizing = sized(noise, fmid_text)
            simulated = simulate(folder, f"target_{index}", deck(header, netlist, sizing))
            figures[f"f_sim_mhz_{index}"] = simulated
            figures[f"stages_exact_{index}"] = float(sizing["stages_exact"])
            offset = stage_offset(float(sizing["stages_exact"]), fmid_hz / 1e6, simulated)
            figures[f"stage_offset_{index}"] = offset
            figures[f"stage_error_{index}"] = abs(offset)
    except Refusal as refusal:
        print(f"sizing_check.py: {refusal}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
