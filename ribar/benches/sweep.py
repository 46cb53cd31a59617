"""sweep bench: operating points of the whole IP against delivered power, one corner per run.

Each point is the pce bench's search at another power and load: PCE into 20 kOhm and the store
voltage into 100 kOhm on the store. The points go to sweep.csv in the run folder, unconverged
searches included, and no row of the specification reads them.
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

# A store this high sits on the clamp, whose sense node lags the store; the stress bench steers
# those searches by the whole run at any distance, and so do we.
CLAMP_V = 1.4
PRECHARGE_MIN_V = 0.1
PRECHARGE_MAX_V = 1.7
EFFICIENCY_GUESS = 0.6


def start_voltage(power_dbm, load_ohm):
    """Store level that 60% of the delivered power would hold across the load."""
    watts = 10 ** ((power_dbm - 30) / 10)
    return min(max(math.sqrt(EFFICIENCY_GUESS * watts * load_ohm), PRECHARGE_MIN_V), PRECHARGE_MAX_V)


def label(power_dbm, load_ohm):
    return f"r{load_ohm / 1e3:g}k_m{-power_dbm:g}dbm"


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
            share = 0.0 if previous_v >= CLAMP_V else steady.SWING_SHARE
            point, _ = steady.solve(steady.ribar_top(), power, load, start_voltage(power, load),
                                    label(power, load), swing_share=share)
            row = point_row(corner, power, load, point)
            rows.append(row)
            previous_v = float(row["vstore_v"])
            print(f"* {label(power, load)}: " + ", ".join(f"{key} {row[key]}" for key in COLUMNS[2:]))
            sys.stdout.flush()

    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    steady.report("points", len(rows))
    steady.report("unconverged", sum(1 for row in rows if not row["converged"]))


if __name__ == "__main__":
    main()
