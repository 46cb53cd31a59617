"""Collects the sweep bench's points of each corner: python3 -m ribar.sweeps COMMIT"""

import csv
import sys
from pathlib import Path

from ribar.benches.sweep import COLUMNS

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/sweeps"
CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "make sweeps"


def corner_points(corner, out=OUT):
    path = out / corner / "spec/sweep" / corner / "sweep.csv"
    if not path.is_file():
        raise SystemExit(f"no sweep points at {corner}: {path} is missing (see {out / corner}.log)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SystemExit(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise SystemExit(f"{path} holds no points")
    if any(row["corner"] != corner for row in rows):
        raise SystemExit(f"{path} holds points of another corner")
    return rows


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    rows = [row for corner in CORNERS for row in corner_points(corner)]
    with open(OUT / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    (OUT / "provenance.txt").write_text(f"command: {COMMAND}\ncommit: {argv[0]}\n")

    missed = [f"{row['corner']} {row['target_dbm']} dBm {float(row['load_ohm']) / 1e3:g} kOhm"
              for row in rows if row["converged"] != "1"]
    print(f"build/sweeps/sweep.csv: {len(rows)} points, {len(missed)} unconverged")
    for name in missed:
        print(f"  unconverged: {name}")


if __name__ == "__main__":
    main(sys.argv[1:])
