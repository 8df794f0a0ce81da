"""Figures of the knee sweep"""

import os
import sys
from pathlib import Path

from . import knee, records

POINTS = 19


def figures(points):
    if len(points) != POINTS:
        raise records.RecordError(f"{len(points)} sweep points, not {POINTS}")
    result = {}
    for port, fd_column, out_column in (("a", 1, 3), ("b", 2, 4)):
        fd, out = points[:, fd_column], points[:, out_column]
        found = knee.linear_range(fd, out)
        if found is None:
            raise records.RecordError(f"port {port} stays linear to the end of the sweep, {fd[-1]:.3f} V")
        result[f"fd_linear_{port}_v"] = found
    result["fd_linear_v"] = min(result["fd_linear_a_v"], result["fd_linear_b_v"])
    result["margin_v"] = result["fd_linear_v"] - 0.8
    return result


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"knee: reading {log}", file=sys.stderr)
    for name, value in figures(records.read_points(log, "point", 5)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
