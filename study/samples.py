#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FOLDER = re.compile(r"(.+)_sample_(\d+)")
PARAM = re.compile(r"^\.param (\w+)=(\S+)$", re.MULTILINE)


def lines(out, bench):
    """One printout line a mismatch sample of the bench, read from the run logs of a signoff sim folder."""
    folders = sorted((Path(out) / "spec" / bench).glob("*_sample_*"),
                     key=lambda path: int(FOLDER.fullmatch(path.name).group(2)))
    if not folders:
        raise ValueError(f"{out}: no sample of bench {bench}")
    result = []
    for folder in folders:
        prefix, sample = FOLDER.fullmatch(folder.name).groups()

        # signoff sets the run's parameters before the cells, after the supply
        head = (folder / "run.sp").read_text().split(".include cells.spice")[0]
        params = [(name, value) for name, value in PARAM.findall(head) if name != "vdd"]
        corner = prefix.split(f"_{params[0][0]}_")[0] if params else prefix
        settings = "".join(f" {name}={value}" for name, value in params)
        figures = FIGURE.findall((folder / "run.log").read_text())
        if (folder / "post.log").is_file():
            figures += FIGURE.findall((folder / "post.log").read_text())
        if not figures:
            raise ValueError(f"{folder}: the run printed no figure")
        result.append(f"{bench} {corner} sample={sample}{settings}: "
                      + ", ".join(f"{name}={value}" for name, value in figures))
    return result


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: samples.py SIGNOFF_OUT BENCH")
    try:
        print("\n".join(lines(sys.argv[1], sys.argv[2])))
    except (OSError, ValueError) as error:
        sys.exit(f"samples.py: {error}")
