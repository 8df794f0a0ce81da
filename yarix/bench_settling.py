"""Figures of the settling bench"""

import os
import sys
from pathlib import Path

from . import records, settling


def figures(record, gate_high):
    time = record["time"]
    edges = records.rising_edges(time, record["v(tx)"], gate_high / 2)
    if edges.size != 1:
        raise records.RecordError(f"{edges.size} transfer pulses, not one")
    return settling.port_settling(record, edges[0])


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "settling.dat"
    print(f"settling: reading {path}", file=sys.stderr)
    record = records.read_wrdata(path, needed=["v(outa)", "v(outb)", "v(tx)"])
    for name, value in figures(record, float(os.environ.get("SIGNOFF_VDD", "3.3"))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
