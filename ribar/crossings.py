"""Crossings run: each block's shortest bench once at the corners the ranges allow beyond the three
sign-off corners, written to doc/crossings.rst.

Usage: python3 -m ribar.crossings  (or make crossings)
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.rst"

# name, process, temp, passives end, store level (None: the corner's 1.2 V)
CORNERS = [
    ("ss_hot", "ss", 70, "high", None),
    ("ff_cold", "ff", 0, "low", None),
    ("sf_cold", "sf", 0, "high", None),
    ("sf_hot", "sf", 70, "low", None),
    ("fs_cold", "fs", 0, "high", None),
    ("fs_hot", "fs", 70, "low", None),
    ("ss_cold_low_rc", "ss", 0, "low", None),
    ("ff_hot_high_rc", "ff", 70, "high", None),
    ("ff_hot_low_store", "ff", 70, "low", "fall"),
]

# block, bench, deck, whether the low-store corner applies
BLOCKS = [
    ("rectifier", "rectifier", "benches/rectifier.sp", False),
    ("clamp", "clamp", "benches/clamp.sp", False),
    ("detector", "detector", "benches/detector.sp", True),
    ("detector_cycles", "cycles", "benches/cycles.sp", False),
    ("load_switch", "loadsw", "benches/loadsw.sp", True),
]

# limits the figures are held to here: the specification's rows, or the block's design budget
LIMITS = {
    ("rectifier", "pce_available_pct"): (20, None, "row of the rectifier's own configuration"),
    ("clamp", "clamp_v_140ua_v"): (None, 1.80, "budget: the -5 dBm current below 1.80 V"),
    ("clamp", "edge_peak_v"): (None, 1.95, "device limit"),
    ("detector", "vth_rise_v"): (0.85, 1.55, "specification row"),
    ("detector", "vth_fall_v"): (0.65, 1.15, "project row"),
    ("detector", "hyst_mv"): (100, None, "specification row"),
    ("detector", "pg_ramp_max_v"): (None, 0.15, "specification row"),
    ("detector", "vstore_first_pg_v"): (0.85, 1.55, "project row"),
    ("detector", "t_release_us"): (None, 0.5, "project row"),
    ("detector_cycles", "hyst_repeat_mv"): (100, None, "project row"),
    ("detector_cycles", "rise_repeat_min_v"): (0.85, 1.55, "project row"),
    ("detector_cycles", "rise_repeat_max_v"): (0.85, 1.55, "project row"),
    ("load_switch", "drop_mv"): (None, 50, "specification row"),
}

# what became of each kind of miss
DISPOSITION = {
    "rectifier": "listed in the pending list under crossings_rectifier",
    "clamp": "listed in the pending list under crossings_clamp",
    "detector": "listed in the pending list under detector_crossings (its own configuration runs six of "
                "these corners with 30 samples) and crossings_detector",
    "detector_cycles": "listed in the pending list under crossings_detector_cycles",
    "load_switch": "listed in the pending list under crossings_load_switch_low_store",
}

LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def config_text(fall_level):
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "crossings run outside sign-off"', ""]
    for name, process, temp, passives, store in CORNERS:
        vdd = fall_level if store == "fall" else 1.2
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:.4g}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    lines += ["[library]", 'cells = ["rectifier", "clamp", "detector", "load_switch"]',
              'schematic = "build/xschem/{cell}.spice"', "",
              "[[cell]]", 'name = "rectifier"', 'layout = "build/layout/rectifier.gds"', 'parasitics = "c"', "",
              "[[cell]]", 'name = "detector"', 'layout = "build/layout/detector.gds"', 'parasitics = "c"', "",
              "[spice]", 'options = "reltol=1e-4"', ""]
    for _, bench, deck, _ in BLOCKS:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    return "\n".join(lines)


def simulate(config, bench, corner):
    """Figures of one bench at one corner, or the reason there are none."""
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
                           "--out", str(OUT / f"{bench}_{corner}")],
                          cwd=ROOT, capture_output=True, text=True)
    for line in (done.stdout + done.stderr).splitlines():
        found = LINE.match(line.strip())
        if found and found.group(1) == bench and found.group(2) == corner:
            body = found.group(3)
            pairs = re.findall(r"(\w+)=([-+\d.eE]+)(?:,|$)", body)
            if pairs and "=" in body.split(",")[0]:
                return {key: float(value) for key, value in pairs}, None
            return {}, body
    return {}, f"signoff sim exited {done.returncode} with no figure line"


def missed(block, figure, value):
    low, high, _ = LIMITS.get((block, figure), (None, None, None))
    return low is not None and value < low or high is not None and value > high


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()

    # the detector's falling threshold at ff, 70 C sets the low-store corner
    probe = OUT / "probe.toml"
    probe.write_text(config_text(1.2))
    probed = simulate(probe, "detector", "ff_hot_high_rc")
    fall_level = probed[0].get("vth_fall_v")
    if fall_level is None:
        print(f"crossings: no falling threshold at ff 70 C ({probed[1]})", file=sys.stderr)
        sys.exit(1)
    config = OUT / "crossings.toml"
    config.write_text(config_text(fall_level))

    results = {}
    for block, bench, _, low_store in BLOCKS:
        for name, *_rest, store in CORNERS:
            if store == "fall" and not low_store:
                continue
            # the probe was this very run: the same bench at a 1.2 V corner of the same configuration
            if (bench, name) == ("detector", "ff_hot_high_rc"):
                results[(block, name)] = probed
            else:
                results[(block, name)] = simulate(config, bench, name)
            print(f"{block} {name}: {results[(block, name)][0] or results[(block, name)][1]}")

    lines = ["Crossings", "=========", "",
             "Generated by ``python3 -m ribar.crossings`` (``make crossings``); do not edit by hand.", "",
             f"Each block's shortest bench was run once at the corners below, from commit ``{commit}``"
             + (" with uncommitted changes" if dirty else "") + ". The rectifier and detector are extracted "
             "layouts; the clamp and load switch are schematic netlists. These corners are not part of "
             "the sign-off. The low-store corner holds the store at the detector's falling threshold at "
             f"ff, 70 C ({fall_level:.3f} V, from the same run) in place of 1.2 V.", "",
             ".. list-table:: Corners", "   :header-rows: 1", "", "   * - Corner", "     - Process",
             "     - Temperature (C)", "     - Resistors and capacitors", "     - Store (V)"]
    for name, process, temp, passives, store in CORNERS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {temp}", f"     - {passives}",
                  f"     - {fall_level:.3f}" if store == "fall" else "     - 1.2"]
    misses = []
    for block, bench, _, _ in BLOCKS:
        corners = [name for (b, name) in results if b == block]
        names = []
        for name in corners:
            for key in results[(block, name)][0]:
                if key not in names:
                    names.append(key)
        lines += ["", block.replace("_", " ").capitalize(), "-" * len(block), "",
                  f"Bench ``{bench}``.", "", f".. list-table:: {bench}", "   :header-rows: 1", "",
                  "   * - Figure"] + [f"     - {name}" for name in corners]
        for key in names:
            row = [f"   * - ``{key}``"]
            for name in corners:
                figures, _ = results[(block, name)]
                if key in figures:
                    miss = missed(block, key, figures[key])
                    row.append(f"     - {figures[key]:.4g}" + (" (miss)" if miss else ""))
                    if miss:
                        misses.append((block, name, key, figures[key]))
                else:
                    row.append("     - no figure")
            lines += row
        for name in corners:
            figures, reason = results[(block, name)]
            if not figures:
                misses.append((block, name, "no figure", reason))
    lines += ["", "Limits", "------", "",
              "Figures marked as a miss lie outside these limits:", ""]
    for (block, figure), (low, high, source) in LIMITS.items():
        bound = " and ".join(part for part in (f"at least {low}" if low is not None else "",
                                               f"at most {high}" if high is not None else "") if part)
        lines.append(f"- {block}, ``{figure}``: {bound} ({source})")
    lines += ["", "Misses", "------", ""]
    if not misses:
        lines.append("No figure missed its limit.")
    for block, name, key, value in misses:
        shown = value if isinstance(value, str) else f"{value:.4g}"
        lines.append(f"- {block} at {name}, ``{key}``: {shown}; {DISPOSITION[block]}.")
    DOC.write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
