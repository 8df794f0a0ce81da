"""Figures of the linearity bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import linearity, records

POINTS = 9


def figures(points):
    if len(points) != POINTS:
        raise records.RecordError(f"{len(points)} sweep points, not {POINTS}")
    result = {}
    for port, fd_column, out_column in (("a", 1, 3), ("b", 2, 4)):
        fd, out = points[:, fd_column], points[:, out_column]
        gain, _ = linearity.fit_line(fd, out)
        result[f"gain_{port}"] = gain
        result[f"fd_span_{port}_v"] = float(np.ptp(fd))
        result[f"inl_{port}_pct"] = linearity.inl_pct(fd, out)
    result["fd_span_v"] = min(result["fd_span_a_v"], result["fd_span_b_v"])
    result["inl_pct"] = max(result["inl_a_pct"], result["inl_b_pct"])
    return result


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"linearity: reading {log}", file=sys.stderr)
    for name, value in figures(records.read_points(log, "point", 5)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
