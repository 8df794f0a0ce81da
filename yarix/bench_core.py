"""Figures of the core settling bench"""

import os
import sys
from pathlib import Path

from . import records, settling


def figures(record):
    time, drive = record["time"], record["v(coldrv)"]
    edges = records.falling_edges(time, drive, (drive.max() + drive.min()) / 2)
    if edges.size != 1:
        raise records.RecordError(f"{edges.size} column steps, not one")
    return settling.port_settling(record, edges[0])


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "core.dat"
    print(f"core: reading {path}", file=sys.stderr)
    record = records.read_wrdata(path, needed=["v(outa)", "v(outb)", "v(coldrv)"])
    for name, value in figures(record).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
