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
    start = edges[0]
    result = {}
    for port in "ab":
        output = record[f"v(out{port})"]
        result[f"t_settle_{port}_us"] = settling.settle_time(time, output, start) * 1e6
        result[f"step_{port}_v"] = float(output[-1] - records.value_at(time, output, start))
    result["t_settle_us"] = max(result["t_settle_a_us"], result["t_settle_b_us"])
    return result


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "core.dat"
    print(f"core: reading {path}", file=sys.stderr)
    record = records.read_wrdata(path, needed=["v(outa)", "v(outb)", "v(coldrv)"])
    for name, value in figures(record).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
