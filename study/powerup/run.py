#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent


def samples(text):
    picked = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        picked.extend(range(int(low), int(high or low) + 1))
    return picked


def variant(deck, sample, scale, tramp, tstop):
    text = (HERE / deck).read_text()
    if sample:
        text = text.replace("mos_tt\n", "mos_tt_mismatch\n")
    text = re.sub(r"\.option seed=\d+", f".option seed={sample or 1}", text)
    text = re.sub(r"\.param wn=\S+ wp=\S+ tstop=\S+",
                  f".param wn={0.3 * scale:g}u wp={0.6 * scale:g}u tstop={tstop}", text)
    return re.sub(r"\.param tramp=\S+", f".param tramp={tramp}", text)


def simulate(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return folder, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--samples", default="0", help="0 is nominal, N is mismatch seed N")
    parser.add_argument("--scale", type=float, default=1.0, help="main device width factor")
    parser.add_argument("--tramp", default="100p")
    parser.add_argument("--tstop", default="200n")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    folders = []
    for sample in samples(args.samples):
        name = f"{Path(args.deck).stem}_x{args.scale:g}"
        if args.deck == "powerup.sp":
            name += f"_{args.tramp}"
        folder = Path(args.out) / f"{name}_s{sample}"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, folder / ".spiceinit")
        shutil.copy(HERE / "ring.cir", folder)
        (folder / "run.sp").write_text(variant(args.deck, sample, args.scale, args.tramp, args.tstop))
        folders.append(folder)

    with ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:
        for folder, code, seconds in pool.map(simulate, folders):
            print(f"{folder} exit {code} cpu {seconds:.1f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
