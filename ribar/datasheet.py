"""Product datasheet from a whole sign-off run, the sweeps and the model's records (make datasheet)."""

import argparse
import collections
import csv
import math
import os
import subprocess
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ribar import results  # noqa: E402
from ribar.benches.sweep import COLUMNS as SWEEP_COLUMNS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
RECORD_COLUMNS = ("corner", "pav_dbm", "pdel_dbm", "t_pg_us", "pg_rose")
PCE_LOAD_OHM = 20e3
VSTORE_LOAD_OHM = 100e3
LAYOUT_PICTURE = "rectifier_layout.png"
DETECTOR_PICTURE = "detector_layout.png"

# signoff's values.csv says only schematic or configured, so the netlists behind each bench are kept here
EXTRACTED = "extracted rectifier and detector, other blocks schematic"
EXTRACTED_LONG = "extracted rectifier and detector with the clamp and load switch as schematics"
SOURCES = {
    "pce": EXTRACTED, "vout": EXTRACTED, "pce20": EXTRACTED, "stress": EXTRACTED,
    "coldstart": EXTRACTED, "plain": EXTRACTED,
    "detector": "extracted detector", "cycles": "extracted detector", "loadsw": "schematic",
    "clamp": "schematic",
    "idle": "extracted detector, clamp and load switch schematic", "model": "model",
}

STYLE = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:green", "s"), "ff_hot": ("tab:red", "^")}
FIGURE_SIZE = (6, 4)
DPI = 100


Point = collections.namedtuple("Point", "target delivered load vstore pce converged residual drift")


class DatasheetError(SystemExit):
    pass


# inputs

def provenance(path):
    """The command and commit of the run that made a file, from its two-line provenance file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the run that made its data must record its command and commit")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon or key.strip() not in ("command", "commit") or not value.strip():
            raise DatasheetError(f"{path}: cannot read the line {line!r} (expected 'command: ...' and 'commit: ...')")
        found[key.strip()] = value.strip()
    if set(found) != {"command", "commit"}:
        raise DatasheetError(f"{path}: needs a command line and a commit line")
    repeatable(found["commit"], path)
    return found


def repeatable(commit, where):
    """A figure must name a run that anyone can repeat, which a run on uncommitted changes is not."""
    if commit.endswith("-dirty"):
        raise DatasheetError(f"{where}: commit {commit} had uncommitted changes; rerun from a clean tree")


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return value


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise DatasheetError(f"{path} is empty")
        if tuple(reader.fieldnames) != tuple(columns):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path} holds a header and no data")
    return rows


def flag(text, where):
    if text not in ("0", "1"):
        raise DatasheetError(f"{where}: {text!r} is not 0 or 1")
    return text == "1"


def read_sweeps(path):
    """Sweep points by corner, in dBm, ohm, V, %, mV."""
    points = {}
    for index, row in enumerate(read_table(path, SWEEP_COLUMNS), start=2):
        where = f"{path} line {index}"
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"{where}: unknown corner {row['corner']!r}")
        converged = flag(row["converged"], where)
        target = number(row["target_dbm"], where)
        delivered = number(row["pdel_dbm"], where)
        load = number(row["load_ohm"], where)
        vstore = number(row["vstore_v"], where)
        pce = number(row["pce_pct"], where)
        residual = number(row["residual_pct"], where)
        drift = number(row["drift_mv"], where)
        if math.isnan(delivered) and not converged:
            delivered = target  # no power reached the pins to measure: drawn at the target
        if not all(math.isfinite(value) for value in (target, delivered, load, vstore, pce, residual, drift)):
            raise DatasheetError(f"{where}: a figure is not finite")
        point = Point(target, delivered, load, vstore, pce, converged, residual, drift)
        points.setdefault(row["corner"], []).append(point)
    for corner in CORNERS:
        loads = {point.load for point in points.get(corner, [])}
        for load in (PCE_LOAD_OHM, VSTORE_LOAD_OHM):
            if load not in loads:
                raise DatasheetError(f"{path}: no point at {corner} into {load / 1e3:g} kOhm")
    return points


def read_records(path):
    """Cold-start records by corner: [(pav_dbm, pdel_dbm, t_pg_us or None, pg_rose)]."""
    records = {}
    for index, row in enumerate(read_table(path, RECORD_COLUMNS), start=2):
        where = f"{path} line {index}"
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"{where}: unknown corner {row['corner']!r}")
        rose = flag(row["pg_rose"], where)
        available = number(row["pav_dbm"], where)
        if not math.isfinite(available):
            raise DatasheetError(f"{where}: available power is not finite")
        time = None
        if rose:
            time = number(row["t_pg_us"], where)
            if not (math.isfinite(time) and time > 0):
                raise DatasheetError(f"{where}: pg rose but t_pg_us is {row['t_pg_us']!r}")
        delivered = number(row["pdel_dbm"], where) if row["pdel_dbm"].strip() else math.nan
        records.setdefault(row["corner"], []).append((available, delivered, time, rose))
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        raise DatasheetError(f"{path}: no record at {', '.join(missing)}")
    return records


def spec_rows(limits_path, config_path):
    rows = results.limits(limits_path)
    with open(config_path, "rb") as handle:
        for spec in tomllib.load(handle).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(path, specs):
    """{row: {corner: [values]}} from a sign-off run's values.csv; every row and corner must be known."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file at {path}")
    if not path.read_text().strip():
        raise DatasheetError(f"{path} is empty")
    try:
        found = results.read_values(path)
    except SystemExit as error:
        raise DatasheetError(str(error))
    if not found:
        raise DatasheetError(f"{path} holds a header and no values")
    values = {}
    for row, entries in found.items():
        if row not in specs:
            raise DatasheetError(f"{path}: row {row} is in neither limits file; is it from another configuration?")
        for where, value, _, _ in entries:
            corner = results.corner_of(where)
            if corner not in CORNERS:
                raise DatasheetError(f"{path}: row {row} has an unknown place {where!r}")
            values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


# electrical characteristics

def source_of(spec):
    bench = spec["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {spec['name']}: no source is known for bench {bench}")
    return SOURCES[bench]


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = f"at most {spec['max']:g}"
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    return text


def summary(spec, by_corner):
    """Least, typical and greatest figure of a row, and whether every figure holds its limit.

    A sampled row's typical figure is the mean of its samples at tt.
    """
    everything = [value for values in by_corner.values() for value in values]
    if not everything:
        return None
    typical = by_corner.get("tt")
    typical = sum(typical) / len(typical) if typical else None
    held = all(spec.get("min", -math.inf) <= value <= spec.get("max", math.inf) for value in everything)
    return min(everything), typical, max(everything), held


def figure_text(value):
    return f"{value:.4g}"


def characteristics(specs, values):
    lines = ["| Row | Description | Limit | Unit | Min | Typ (tt) | Max | Corners | Met | Source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        by_corner = values.get(name, {})
        found = summary(spec, by_corner)
        limit = limit_text(spec) + (" (stretch)" if spec.get("stretch") else "")
        if found is None:
            least = typical = greatest = "not measured"
            corners, met = "none", "not measured"
        else:
            least, typical, greatest = (figure_text(value) if value is not None else "not measured at tt"
                                        for value in found[:3])
            corners = ", ".join(corner for corner in CORNERS if corner in by_corner)
            samples = max(len(values) for values in by_corner.values())
            if samples > 1:
                corners += f" ({samples} samples each)"
            met = "yes" if found[3] else "no"
        lines.append(f"| {name} | {spec.get('about', '')} | {limit} | {spec.get('unit', '')} | {least} | "
                     f"{typical} | {greatest} | {corners} | {met} | {source_of(spec)} |")
    return "\n".join(lines)


# plots

def sweep_plot(points, load_ohm, figure_name, ylabel, title, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=8)
    labelled = False
    for corner in CORNERS:
        colour, marker = STYLE[corner]
        chosen = sorted(point for point in points[corner] if point.load == load_ohm)
        axes.plot([point.delivered for point in chosen], [getattr(point, figure_name) for point in chosen],
                  color=colour, marker=marker, label=corner)
        missed = [(point.delivered, getattr(point, figure_name)) for point in chosen if not point.converged]
        if missed:
            axes.plot(*zip(*missed), linestyle="none", marker="x", markersize=12, markeredgewidth=2,
                      color="black", label=None if labelled else "search did not converge")
            labelled = True
    axes.set_xlabel("delivered power (dBm)")
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    handles, labels = axes.get_legend_handles_labels()
    order = sorted(range(len(labels)), key=lambda index: labels[index] not in CORNERS)
    axes.legend([handles[index] for index in order], [labels[index] for index in order])
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def records_plot(records, title, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=8)
    for index, corner in enumerate(CORNERS):
        colour, marker = STYLE[corner]
        chosen = sorted(records[corner], key=lambda record: record[0])
        rose = [(record[0], record[2]) for record in chosen if record[3]]
        if rose:
            axes.plot(*zip(*rose), color=colour, marker=marker, label=corner)
        failed = [record[0] for record in chosen if not record[3]]
        if failed:
            # no time to draw where pg never rose: hollow markers above the dotted line, one row per corner
            axes.plot(failed, [0.95 - 0.035 * index] * len(failed), linestyle="none", marker=marker, markersize=9,
                      markerfacecolor="none", markeredgewidth=2, color=colour,
                      transform=axes.get_xaxis_transform(), label=f"{corner}, pg did not rise")
    longest = max((record[2] for corner in CORNERS for record in records[corner] if record[3]), default=1.0)
    axes.set_ylim(0, 1.4 * longest)
    axes.axhline(1.2 * longest, color="grey", linestyle=":", linewidth=1)
    axes.set_yticks([tick for tick in axes.get_yticks() if tick <= 1.2 * longest])
    axes.text(0.99, 1.25 * longest, "pg did not rise", color="grey", ha="right", va="bottom",
              transform=axes.get_yaxis_transform())
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("time to power-good (us)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# document

PINS = """| Pin | Direction | Level | Description |
|---|---|---|---|
| rf_p, rf_n | input | differential RF, 900 MHz | from the L-match, AC-coupled into each rectifier stage |
| vstore | inout | 0 to 1.8 V | store node, 100 pF on chip |
| pg | output | vss or vstore | power-good, with hysteresis |
| en | input | vss or vstore | load enable |
| vload | output | up to vstore | switched load rail |
| vss | ground | 0 V | return and substrate |"""

CONDITIONS = """| Parameter | Min | Max | Unit |
|---|---|---|---|
| RF frequency | 900 | 900 | MHz |
| Delivered RF power at rf_p, rf_n | -20 | -5 | dBm |
| Store voltage | 0 | 1.8 | V |
| Temperature | 0 | 70 | C |"""

DESCRIPTION = """RIBAR is a 900 MHz RF energy-harvesting front end on SKY130. It turns the RF power delivered at
its differential pins into charge on a 100 pF on-chip store, and it has no supply pin, since the
store powers the whole part. It starts from an empty store and raises power-good on its own.

Two rectifier stages, each a cross-coupled differential-drive cell with auxiliary gate biasing,
are cascaded in DC and driven in parallel in AC. A clamp holds the store below the device limit.
A detector asserts power-good (pg) when the store crosses its rising threshold and releases it at
the falling one, and a PMOS switch connects the store to the load rail (vload) while pg and en
are both high. The drive comes from a 100 ohm differential source through an off-chip L-match
with inductor Q of 30, designed at tt for the cold start at -12 dBm."""


def relative(target, folder):
    return Path(os.path.relpath(target, folder)).as_posix()


def corner_table(corners):
    lines = ["| Corner | Process | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']:g} | {corner.get('res', 'typical')} |")
    return "\n".join(lines)


def sweep_table(points, load_ohm, figure_name, unit):
    targets = sorted({point.target for corner in CORNERS for point in points[corner] if point.load == load_ohm})
    lines = ["| Delivered power, target (dBm) | " + " | ".join(f"{corner} ({unit})" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for target in targets:
        cells = []
        for corner in CORNERS:
            here = [point for point in points[corner] if point.load == load_ohm and point.target == target]
            if not here:
                cells.append("not run")
                continue
            point = here[0]
            text = f"{getattr(point, figure_name):.3g}"
            if not point.converged:
                text += (f" (not converged at {point.delivered:.2f} dBm: residual {point.residual:.2g}%, "
                         f"drift {point.drift:.2g} mV)")
            cells.append(text)
        lines.append(f"| {target:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def convergence_text(points, load_ohm):
    chosen = [point for corner in CORNERS for point in points[corner] if point.load == load_ohm]
    missed = sum(1 for point in chosen if not point.converged)
    if not missed:
        return f"Every one of the {len(chosen)} searches converged."
    return (f"{missed} of the {len(chosen)} searches did not converge. Such a point is drawn with a black cross "
            "and gives the figures of its search's last run.")


def short(commit):
    return commit[:7] if len(commit) == 40 else commit


def run_text(run):
    return f"`{run['command']}` at commit {short(run['commit'])}"


def plot_title(run, source):
    return f"{run['command']} at commit {short(run['commit'])}, {source}"


def sweep_plots(points, sweep_run, out, files):
    title = plot_title(sweep_run, EXTRACTED)
    sweep_plot(points, PCE_LOAD_OHM, "pce", f"PCE into {PCE_LOAD_OHM / 1e3:g} kOhm (%)", title, out / files["pce"])
    sweep_plot(points, VSTORE_LOAD_OHM, "vstore", f"store voltage into {VSTORE_LOAD_OHM / 1e3:g} kOhm (V)", title,
               out / files["vstore"])


def layout_commit(picture):
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(picture)], cwd=ROOT,
                          capture_output=True, text=True)
    commit = done.stdout.strip()
    if done.returncode != 0 or not commit:
        raise DatasheetError(f"{picture} has no commit, so its run cannot be named")
    return commit


def document(specs, corners, values, values_run, points, sweep_run, records, records_run, pictures, layout_run):
    pce = (f"PCE into {PCE_LOAD_OHM / 1e3:g} kOhm on the store against delivered power. "
           f"From {run_text(sweep_run)}, simulated on the {EXTRACTED_LONG}. "
           "Each point is the steady-state operating point that the pce bench's search finds, with the net "
           "store current within 1% of the load current, the rectifier's cycle-averaged levels settled within "
           "1 mV and the delivered power within 0.1 dB of the target. The search steers by the window's "
           "current or, where the store sits on the clamp, by the whole run, and a point is unconverged only "
           "when neither converged. "
           + convergence_text(points, PCE_LOAD_OHM))
    vstore = (f"Store voltage into {VSTORE_LOAD_OHM / 1e3:g} kOhm on the store against delivered power, from the same "
              f"run ({run_text(sweep_run)}, {EXTRACTED_LONG}) and the same search. "
              + convergence_text(points, VSTORE_LOAD_OHM))
    failed = sum(1 for corner in CORNERS for record in records[corner] if not record[3])
    coldstart = (f"Time for power-good to rise from an empty 100 pF store against available power, from the "
                 f"Verilog-A model, {run_text(records_run)}. "
                 + (f"Hollow markers above the dotted line mark the {failed} runs in which pg did not rise."
                    if failed else "pg rose in every run."))
    sections = [
        "<!-- generated by python3 -m ribar.datasheet (make datasheet); do not edit by hand -->",
        "# RIBAR 900 MHz RF energy harvester", "", DESCRIPTION, "",
        "## Pins", "", PINS, "",
        "## Operating conditions", "",
        "The store, and with it every pin level, is set by the RF power and the load. The range of delivered "
        "power below is where the specification's rows lie, and a third rectifier stage for operation below "
        "-20 dBm is planned for a later phase.", "", CONDITIONS, "",
        "The characteristics are simulated at these corners.", "", corner_table(corners), "",
        "## Electrical characteristics", "",
        f"Figures of {run_text(values_run)}, the whole sign-off. Min and max are taken over the corners "
        "that the row lists and, for a sampled row, over all its mismatch samples, whose mean at tt is given "
        "as typical. A row is met when every figure holds its limit, and a stretch row gates nothing. "
        f"\"{EXTRACTED}\" means the extracted layouts of the rectifier and the detector (parasitic "
        "capacitance) with the clamp and load switch as schematic netlists with estimated wire loads. A row "
        "that the run gave no figure is marked not measured.", "",
        characteristics(specs, values), "",
        "## Typical characteristics", "",
        f"![PCE against delivered power]({pictures['pce']})", "", pce, "",
        sweep_table(points, PCE_LOAD_OHM, "pce", "%"), "",
        f"![Store voltage against delivered power]({pictures['vstore']})", "", vstore, "",
        sweep_table(points, VSTORE_LOAD_OHM, "vstore", "V"), "",
        f"![Cold-start time against available power]({pictures['coldstart']})", "", coldstart, "",
        "## Layout", "",
        f"![Rectifier layout]({pictures['layout']})", "",
        "The rectifier as drawn in Magic, both stages mirrored about the differential axis with each stage's "
        "NMOS in its own isolated p-well.", "",
        f"![Detector layout]({pictures['detector']})", "",
        "The detector as drawn in Magic: the comparator pair and load mirror in common-centroid rows between "
        "dummies with the Schmitt trigger's inputs between their halves, the native reference and its diode "
        "in a p-tap guard ring under the pair, and the divider in one row of separate n-wells with a MIM "
        "across each element, the MIMs over an n-well tied to the store. These "
        "are the layouts that are extracted for the benches above. The pictures are rendered from the GDS of "
        "`make layout` by "
        f"`doc/layout_png.py`, at commits {layout_run['layout']} (rectifier) and {layout_run['detector']} "
        "(detector).", ""]
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, help="values.csv of a whole sign-off run")
    parser.add_argument("--values-run", default="", help="command of that run")
    parser.add_argument("--values-commit", default="", help="commit of that run")
    parser.add_argument("--sweeps", default=ROOT / "build/sweeps", type=Path)
    parser.add_argument("--records", default=ROOT / "build/records", type=Path)
    parser.add_argument("--limits", default=ROOT / "signoff/ribar.limits.toml", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff/ribar.toml", type=Path)
    parser.add_argument("--layout", default=ROOT / "doc" / LAYOUT_PICTURE, type=Path)
    parser.add_argument("--detector-layout", default=ROOT / "doc" / DETECTOR_PICTURE, type=Path)
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    parser.add_argument("--only-sweeps", action="store_true", help="write the two sweep plots and no datasheet")
    args = parser.parse_args(argv)
    files = {"pce": "datasheet_pce.png", "vstore": "datasheet_vstore.png", "coldstart": "datasheet_coldstart.png"}

    if args.only_sweeps:
        points = read_sweeps(args.sweeps / "sweep.csv")
        sweep_run = provenance(args.sweeps / "provenance.txt")
        args.out.mkdir(parents=True, exist_ok=True)
        sweep_plots(points, sweep_run, args.out, files)
        print(f"{args.out}: sweep plots of {run_text(sweep_run)}, no datasheet")
        return

    if args.values is None or not args.values_run.strip() or not args.values_commit.strip():
        raise DatasheetError("the datasheet needs --values with the command and commit of the run that wrote it")
    repeatable(args.values_commit.strip(), "--values-commit")

    # every input is read before anything is written
    specs = spec_rows(args.limits, args.config)
    with open(args.limits, "rb") as handle:
        corners = [corner for corner in tomllib.load(handle).get("corner", []) if corner["name"] in CORNERS]
    values = read_values(args.values, specs)
    values_run = {"command": args.values_run.strip(), "commit": args.values_commit.strip()}
    points = read_sweeps(args.sweeps / "sweep.csv")
    sweep_run = provenance(args.sweeps / "provenance.txt")
    records = read_records(args.records / "coldstart_vs_power.csv")
    records_run = provenance(args.records / "provenance.txt")
    for picture in (args.layout, args.detector_layout):
        if not picture.is_file():
            raise DatasheetError(f"no layout picture at {picture}; render it with doc/layout_png.py")
    layout_run = {"layout": layout_commit(args.layout), "detector": layout_commit(args.detector_layout)}

    args.out.mkdir(parents=True, exist_ok=True)
    sweep_plots(points, sweep_run, args.out, files)
    records_plot(records, plot_title(records_run, "model"), args.out / files["coldstart"])
    pictures = dict(files, layout=relative(args.layout, args.out), detector=relative(args.detector_layout, args.out))
    text = document(specs, corners, values, values_run, points, sweep_run, records, records_run, pictures, layout_run)
    (args.out / "datasheet.md").write_text(text)
    print(f"{args.out / 'datasheet.md'}: {len(specs)} rows, from {run_text(values_run)}")


if __name__ == "__main__":
    main()
