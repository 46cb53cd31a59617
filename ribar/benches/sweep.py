"""sweep bench: operating points of the whole IP against delivered power, one corner per run.

Each point is the pce bench's search at another power and load: PCE into 20 kOhm and the store
voltage into 100 kOhm on the store. The points go to sweep.csv in the run folder, unconverged
searches included, and no row of the specification reads them.

The search steers by the window's current or, where the store sits on the clamp, by the whole
run (as in the stress bench). Which one a point needs is not known beforehand, so we start with
the one that the previous point's store level suggests and, should it not converge, run the
other. An unconverged point keeps the figures of the first search.
"""

import csv
import math
import os
import sys

from ribar import measure, rawfile, steady

POWERS_DBM = (-20.0, -15.0, -12.0, -10.0, -7.0, -5.0)
LOADS_OHM = (20e3, 100e3)
COLUMNS = ("corner", "target_dbm", "pdel_dbm", "load_ohm", "vstore_v", "pce_pct",
           "converged", "residual_pct", "drift_mv", "runs")

# above this the next point's store is likely on the clamp
CLAMP_V = 1.4
PRECHARGE_MIN_V = 0.1
PRECHARGE_MAX_V = 1.7

# start below the store's level, as the pce, vout and pce20 benches do
START_SHARE = 0.25


def start_voltage(power_dbm, load_ohm):
    watts = 10 ** ((power_dbm - 30) / 10)
    return min(max(math.sqrt(START_SHARE * watts * load_ohm), PRECHARGE_MIN_V), PRECHARGE_MAX_V)


def label(power_dbm, load_ohm):
    return f"r{load_ohm / 1e3:g}k_m{-power_dbm:g}dbm"


def steerings(previous_v):
    """Swing shares to try, in order: 0 steers by the whole run at any distance."""
    whole, window = (0.0, "whole"), (steady.SWING_SHARE, "window")
    return (whole, window) if previous_v >= CLAMP_V else (window, whole)


def operating_point(power, load, previous_v):
    first = None
    for share, name in steerings(previous_v):
        point, _ = steady.solve(steady.ribar_top(), power, load, start_voltage(power, load),
                                f"{label(power, load)}_{name}", swing_share=share)
        if point.converged:
            return point, name
        first = first or (point, name)
    return first


def point_row(corner, power_dbm, load_ohm, point):
    run = point.run
    t = rawfile.vector(run.plot, "time")
    delivered = measure.dbm(run.delivered_w) if run.delivered_w > 0 else math.nan
    return {"corner": corner, "target_dbm": f"{power_dbm:g}", "pdel_dbm": f"{delivered:.4f}",
            "load_ohm": f"{load_ohm:g}",
            "vstore_v": f"{measure.mean(t, rawfile.vector(run.plot, 'vstore'), *run.window):.5f}",
            "pce_pct": f"{point.pce_pct:.3f}", "converged": 1 if point.converged else 0,
            "residual_pct": f"{100 * point.residual:.4f}", "drift_mv": f"{1e3 * abs(run.drift_v):.4f}",
            "runs": point.runs}


def chosen(name, default):
    """One point while designing: signoff sim ... sweep --at power_dbm=-7 --at load_ohm=20e3"""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return default if value is None else (float(value),)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = steady.signoff_files()["SIGNOFF_DIR"]
    rows = []
    for load in chosen("load_ohm", LOADS_OHM):
        previous_v = 0.0
        for power in chosen("power_dbm", POWERS_DBM):
            point, steering = operating_point(power, load, previous_v)
            row = point_row(corner, power, load, point)
            rows.append(row)
            previous_v = float(row["vstore_v"])
            print(f"* {label(power, load)}, steered by the {steering}: "
                  + ", ".join(f"{key} {row[key]}" for key in COLUMNS[2:]))
            sys.stdout.flush()

    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    steady.report("points", len(rows))
    steady.report("unconverged", sum(1 for row in rows if not row["converged"]))


if __name__ == "__main__":
    main()
