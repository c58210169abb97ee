#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FOLDER = re.compile(r"(\w+?)_sample_(\d+)")


def lines(out, bench):
    """One printout line a mismatch sample of the bench, read from the run logs of a signoff sim folder."""
    folders = sorted((Path(out) / "spec" / bench).glob("*_sample_*"),
                     key=lambda path: int(FOLDER.fullmatch(path.name).group(2)))
    if not folders:
        raise ValueError(f"{out}: no sample of bench {bench}")
    result = []
    for folder in folders:
        corner, sample = FOLDER.fullmatch(folder.name).groups()
        figures = FIGURE.findall((folder / "run.log").read_text())
        if not figures:
            raise ValueError(f"{folder}: the run printed no figure")
        result.append(f"{bench} {corner} sample={sample}: " + ", ".join(f"{name}={value}" for name, value in figures))
    return result


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: samples.py SIGNOFF_OUT BENCH")
    try:
        print("\n".join(lines(sys.argv[1], sys.argv[2])))
    except (OSError, ValueError) as error:
        sys.exit(f"samples.py: {error}")
