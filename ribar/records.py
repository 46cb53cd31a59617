"""Long records on the fitted model: python3 -m ribar.records FIT_FOLDER

FIT_FOLDER is what `signoff sim signoff/ribar.toml model --out FIT_FOLDER` left: a run folder per
corner with the fitted card, the rectifier grid and the corner's kit header and cells.
"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, rawfile, steady
from .benches.model import amplitude, compile_model, ngspice

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/records"
DOC = ROOT / "doc/records.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
POWERS_DBM = [float(p) for p in range(-20, -4)]
COLDSTART_STOP_S = 200e-6
LOAD_A = 200e-6
DUTY_PERIOD_S = 100e-6
DUTY_WIDTHS_S = (0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 5e-6, 20e-6)
DUTY_STOP_S = 2e-3
DUTY_DBM = -12.0
# the record beside the transistors is shorter, since the whole circuit runs at a few microseconds a minute
COMPARE_PERIOD_S, COMPARE_WIDTH_S, COMPARE_STOP_S = 40e-6, 10e-6, 60e-6


class RecordError(RuntimeError):
    pass


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    if not commit:
        raise RecordError("no git commit to name the run by")
    return commit + ("-dirty" if dirty else "")


class Corner:
    def __init__(self, fit_folder, corner):
        self.name = corner
        self.fit = fit_folder / "spec/model" / corner
        for name in ("model_card.sp", "grid.csv", "header.spice", "cells.spice"):
            if not (self.fit / name).exists():
                raise RecordError(f"{self.fit / name} is missing; run the model bench first")
        self.card = (self.fit / "model_card.sp").read_text()
        self.folder = OUT / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.osdi = None
        found = re.search(r"vth_rise=(\S+)", self.card)
        if not found:
            raise RecordError(f"{self.fit / 'model_card.sp'} has no vth_rise")
        self.vth_rise = float(found.group(1))
        self.grid = list(csv.DictReader(open(self.fit / "grid.csv")))
        if not self.grid:
            raise RecordError(f"{self.fit / 'grid.csv'} holds no rows")

    def delivered_dbm(self, available_dbm):
        """Delivered power through the match, interpolated in dB between the grid's drive levels."""
        levels, delivered = [], []
        for level in sorted({float(row["available_dbm"]) for row in self.grid}):
            powers = [float(row["power_w"]) for row in self.grid
                      if float(row["available_dbm"]) == level and float(row["v"]) <= self.vth_rise]
            if powers and min(powers) > 0:
                levels.append(level)
                delivered.append(measure.dbm(float(np.mean(powers))))
        if not levels[0] <= available_dbm <= levels[-1]:
            raise RecordError(f"{available_dbm:g} dBm is outside the grid's {levels[0]:g} to {levels[-1]:g} dBm")
        return float(np.interp(available_dbm, levels, delivered))

    def model_deck(self, title, pdel_dbm, load, stop, step="10n"):
        return "\n".join([f"* {title}", f'.include "{self.fit / "header.spice"}"', f'.include "{ROOT / "spice/store.sp"}"',
                          self.card.rstrip(), f"nmodel vstore pg rail 0 ribar pdel_dbm={pdel_dbm:.6g} en=1",
                          "xstore vstore 0 store"] + load + [".ic v(vstore)=0", ".control", f"pre_osdi {self.model()}",
                          "set num_threads=1", f"tran {step} {stop:.6g} 0 {step} uic",
                          "write run.raw v(vstore) v(pg) v(rail)", ".endc", ".end"]) + "\n"

    def model(self):
        """The model compiled once for this corner's records."""
        if self.osdi is None:
            self.osdi = compile_model(self.folder / "ribar.osdi")
        return self.osdi

    def run_model(self, label, deck):
        folder = self.folder / label
        ngspice(folder, deck)
        return rawfile.last(folder / "run.raw")


def duty_load(period, width):
    """200 uA drawn from the rail during each pulse, easing off as the rail nears vss.

    The rail gets 1 pF of decoupling: with only its wiring on it, the sink drops a rail that the
    switch has let go at volts per nanosecond, and the transient stalls there.
    """
    return [f"vduty duty 0 pulse(0 1 0 10n 10n {width:.6g} {period:.6g})",
            f"bload rail 0 i = {LOAD_A:g} * v(duty) * tanh(v(rail) / 0.05)",
            "rrail rail 0 10meg", "crail rail 0 1p"]


def pg_events(plot):
    """First pg rise, the number of rises, the mean interval between them and the store minimum after the first."""
    t, store, pg = (rawfile.vector(plot, name) for name in ("time", "vstore", "pg"))
    margin = pg - 0.5 * store
    rises = measure.crossings(t, margin, 0.02, "rise")
    if not rises:
        return {"t_pg_us": math.nan, "rises": 0, "period_us": math.nan, "store_min_v": math.nan}
    after = t >= rises[0]
    period = 1e6 * float(np.mean(np.diff(rises))) if len(rises) > 1 else math.nan
    return {"t_pg_us": 1e6 * rises[0], "rises": len(rises), "period_us": period, "store_min_v": float(store[after].min())}


def coldstart_record(corner):
    rows = []
    for available in POWERS_DBM:
        pdel = corner.delivered_dbm(available)
        plot = corner.run_model(f"coldstart{available:+.0f}", corner.model_deck(
            f"model cold start at {available:g} dBm available", pdel, ["rrail rail 0 100k"], COLDSTART_STOP_S))
        events = pg_events(plot)
        rows.append({"corner": corner.name, "pav_dbm": available, "pdel_dbm": round(pdel, 3),
                     "t_pg_us": round(events["t_pg_us"], 4) if events["rises"] else "",
                     "pg_rose": 1 if events["rises"] else 0})
    return rows


def duty_record(corner):
    rows = []
    pdel = corner.delivered_dbm(DUTY_DBM)
    for width in DUTY_WIDTHS_S:
        plot = corner.run_model(f"duty{width * 1e9:.0f}ns", corner.model_deck(
            f"model, 200 uA for {width * 1e6:g} us every {DUTY_PERIOD_S * 1e6:g} us", pdel,
            duty_load(DUTY_PERIOD_S, width), DUTY_STOP_S, step="20n"))
        rows.append(dict(corner=corner.name, width_us=width * 1e6, duty_pct=100 * width / DUTY_PERIOD_S, **pg_events(plot)))
    return rows


def transistor_comparison(corner):
    """The whole circuit on transistors beside the model, same drive and load, at this corner."""
    load = duty_load(COMPARE_PERIOD_S, COMPARE_WIDTH_S)
    model = pg_events(corner.run_model("compare_model", corner.model_deck(
        "model beside the transistors", corner.delivered_dbm(DUTY_DBM), load, COMPARE_STOP_S)))
    deck = "\n".join([
        "* whole circuit on transistors, cold start with en high and a duty-cycled load",
        f'.include "{corner.fit / "header.spice"}"', f'.include "{corner.fit / "cells.spice"}"',
        f'.include "{ROOT / "spice/store.sp"}"', f'.include "{ROOT / "spice/ribar.sp"}"',
        f'.include "{ROOT / "benches/fixtures/rf_drive.sp"}"', f'.include "{ROOT / "benches/fixtures/match_values.sp"}"',
        f"xsource src_p src_n rf_source amp={amplitude(DUTY_DBM):.9g} freq=900e6",
        "xmatch src_p src_n rf_p rf_n lmatch ls={lmatch_ls} cp={lmatch_cp} q=30 freq=900e6",
        "xdut rf_p rf_n vstore pg en rail 0 ribar", "ren en vstore 100k"] + load + [
        ".control", "set num_threads=1", "save v(vstore) v(pg) v(rail)",
        f"tran 20p {COMPARE_STOP_S:.6g} 0 20p uic", "write run.raw v(vstore) v(pg) v(rail)", ".endc", ".end"]) + "\n"
    folder = corner.folder / "compare_transistors"
    ngspice(folder, deck)
    transistors = pg_events(rawfile.last(folder / "run.raw"))
    return model, transistors


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def figure(value, digits=2):
    return "none" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def document(commit, cold, duty, compare):
    run = f"``make records`` at commit {commit}"
    lines = [".. Generated by make records (ribar/records.py); do not edit by hand.", "",
             "Records on the model", "====================", "",
             "These records run on the Verilog-A model fitted at each corner by the model bench (extracted rectifier and detector, "
             "the other blocks as schematics), except the last, which runs the whole circuit on transistors. "
             f"Every figure here comes from {run}. The model takes the power delivered through the L-match; the "
             "delivered power for each available power is the grid's, averaged over the held store levels up to "
             "the rising threshold.", "",
             "Cold-start time against available power", "---------------------------------------", "",
             "The 100 pF store starts empty with en high and 100 kOhm on the rail. The run stops at "
             f"{COLDSTART_STOP_S * 1e6:g} us; none means pg did not rise by then.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Available (dBm)"]
    lines += [f"     - {c} delivered (dBm)\n     - {c} t_pg (us)" for c in CORNERS]
    for available in POWERS_DBM:
        lines.append(f"   * - {available:g}")
        for c in CORNERS:
            row = next(r for r in cold if r["corner"] == c and r["pav_dbm"] == available)
            lines.append(f"     - {row['pdel_dbm']:.2f}\n     - {row['t_pg_us'] if row['pg_rose'] else 'none'}")
    lines += ["", "Duty-cycled load", "----------------", "",
              f"At {DUTY_DBM:g} dBm available, the rail draws {LOAD_A * 1e6:g} uA in pulses every "
              f"{DUTY_PERIOD_S * 1e6:g} us for {DUTY_STOP_S * 1e3:g} ms, starting from an empty store. "
              "pg cycles where it rises more than once; the period is the mean interval between its rises, and "
              "the store minimum is taken after the first rise.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner\n     - Pulse (us)\n     - First pg (us)\n     - pg rises\n     - pg period (us)\n     - Store minimum (V)"]
    for row in duty:
        lines.append(f"   * - {row['corner']}\n     - {row['width_us']:g}\n     - {figure(row['t_pg_us'])}\n"
                     f"     - {row['rises']}\n     - {figure(row['period_us'])}\n     - {figure(row['store_min_v'], 3)}")
    corner, model, transistors = compare
    lines += ["", "Model beside the transistors", "----------------------------", "",
              f"The cold start at {DUTY_DBM:g} dBm available at {corner}, en high, {LOAD_A * 1e6:g} uA for "
              f"{COMPARE_WIDTH_S * 1e6:g} us every {COMPARE_PERIOD_S * 1e6:g} us, {COMPARE_STOP_S * 1e6:g} us long, "
              "on the model and on the whole circuit (extracted rectifier and detector, other blocks schematic).", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Run\n     - First pg (us)\n     - pg rises\n     - pg period (us)\n     - Store minimum (V)"]
    for label, events in (("model", model), ("transistors", transistors)):
        lines.append(f"   * - {label}\n     - {figure(events['t_pg_us'])}\n     - {events['rises']}\n"
                     f"     - {figure(events['period_us'])}\n     - {figure(events['store_min_v'], 3)}")
    DOC.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        raise RecordError("usage: python3 -m ribar.records FIT_FOLDER")
    fit = Path(argv[1]).resolve()
    commit = provenance()
    corners = [Corner(fit, name) for name in CORNERS]
    cold, duty = [], []
    for corner in corners:
        cold += coldstart_record(corner)
        duty += duty_record(corner)
    write_csv(OUT / "coldstart_vs_power.csv", cold)
    write_csv(OUT / "duty.csv", duty)
    (OUT / "provenance.txt").write_text(f"command: make records\ncommit: {commit}\n")
    model, transistors = transistor_comparison(corners[0])
    document(commit, cold, duty, (corners[0].name, model, transistors))
    print(f"wrote {DOC.relative_to(ROOT)} and {OUT.relative_to(ROOT)}/*.csv")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RecordError, steady.BenchError, measure.MeasureError, rawfile.RawError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
