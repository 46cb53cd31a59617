"""Designs the off-chip L-match at the cold-start point and writes benches/fixtures/match_values.sp.

The rectifier is the extracted layout (build/extracted/rectifier.spice, from `signoff extract
signoff/rectifier.toml rectifier`), or the schematic with --schematic. It is driven at the typical corner with -12 dBm delivered, its store held at the
rising threshold (1.15 V) and the rail off. Its differential input admittance at the fundamental
gives Rp and Cp, and a low-pass L-match (series L on each side, shunt C across the pins) takes
the 100 ohm source up to Rp, with the inductors' wL/Q loss counted in the source.
"""

import argparse
import cmath
import math

import numpy as np

from . import measure, rawfile, spice

FREQUENCY = 900e6
OMEGA = 2 * math.pi * FREQUENCY
PERIOD = 1 / FREQUENCY
SOURCE_OHM = 100.0
INDUCTOR_Q = 30.0
HOLD_V = 1.15
TARGET_W = 10 ** ((-12 - 30) / 10)


EXTRACTED = ["build/extracted/rectifier.spice"]
SCHEMATIC = ["build/xschem/rect_stage.spice", "spice/rectifier.sp"]


def admittance_deck(amplitude, cells=EXTRACTED):
    stop = 600 * PERIOD
    lines = ["* rectifier input admittance", f".lib {spice.KIT_LIBRARY} tt", ".temp 27"]
    for cell in cells:
        if not (spice.ROOT / cell).exists():
            raise FileNotFoundError(f"{cell} is missing; build it first")
        lines.append(f'.include "{spice.ROOT / cell}"')
    lines += [f"vp drive_p 0 sin(0 {amplitude / 2:.6g} {FREQUENCY:g} 0 0 0)",
              f"vn drive_n 0 sin(0 {amplitude / 2:.6g} {FREQUENCY:g} 0 0 180)",
              "vmeter_p drive_p rf_p 0", "vmeter_n drive_n rf_n 0",
              "xrect rf_p rf_n vstore 0 rectifier",
              f"vhold vstore 0 {HOLD_V}",
              ".control", "set num_threads=1", "save v(rf_p) v(rf_n) i(vmeter_p) i(vmeter_n)",
              f"tran 20p {stop:.6g} 0 20p", "write admittance.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fundamental(t, y, start, stop):
    phasor = np.exp(-1j * OMEGA * np.asarray(t))
    return 2 * (measure.mean(t, y * phasor.real, start, stop) + 1j * measure.mean(t, y * phasor.imag, start, stop))


def input_admittance(amplitude, folder, cells=EXTRACTED):
    spice.run(admittance_deck(amplitude, cells), folder)
    plot = rawfile.last(folder / "admittance.raw")
    t = rawfile.vector(plot, "time")
    start, stop = t[-1] - 100 * PERIOD, t[-1]
    v_diff = rawfile.vector(plot, "rf_p") - rawfile.vector(plot, "rf_n")
    i_diff = (rawfile.vector(plot, "i(vmeter_p)") - rawfile.vector(plot, "i(vmeter_n)")) / 2
    # the meter's current flows from drive to pin, which is into the rectifier
    admittance = fundamental(t, i_diff, start, stop) / fundamental(t, v_diff, start, stop)
    power = measure.delivered_power(t, rawfile.vector(plot, "rf_p"), rawfile.vector(plot, "i(vmeter_p)"),
                                    rawfile.vector(plot, "rf_n"), rawfile.vector(plot, "i(vmeter_n)"), start, stop)
    return admittance, power


def search_drive(folder, cells=EXTRACTED, amplitude=0.6, tolerance_db=0.05, tries=12):
    """Pin amplitude (differential) for the target delivered power, by secant in dB on both axes."""
    history = []
    for _ in range(tries):
        admittance, power = input_admittance(amplitude, folder, cells)
        error = 10 * math.log10(max(power, 1e-12) / TARGET_W)
        if abs(error) <= tolerance_db:
            return admittance, power
        history.append((20 * math.log10(amplitude), error))
        gain = 2.0
        if len(history) >= 2 and history[-1][0] != history[-2][0]:
            gain = min(max((history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0]), 1.0), 8.0)
        amplitude *= 10 ** (max(min(-error / gain, 6.0), -6.0) / 20)
    raise RuntimeError(f"no drive gave -12 dBm within {tolerance_db} dB in {tries} runs")


def design(parallel_ohm, parallel_farad, source_ohm=SOURCE_OHM, q=INDUCTOR_Q):
    """(inductance on each side, shunt capacitance) of the low-pass L-match, loss included."""
    if parallel_ohm <= source_ohm:
        raise ValueError(f"a low-pass L-match needs the load ({parallel_ohm:g} ohm) above the source ({source_ohm:g} ohm)")
    each = 0.0
    for _ in range(20):
        series = source_ohm + 2 * OMEGA * each / q
        quality = math.sqrt(parallel_ohm / series - 1)
        each = quality * series / OMEGA / 2
    shunt = quality / (OMEGA * parallel_ohm) - parallel_farad
    if shunt < 0:
        raise ValueError(f"the rectifier's own {parallel_farad * 1e15:.0f} fF already exceeds the match's shunt capacitance")
    return each, shunt


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=str(spice.ROOT / "build/match"))
    parser.add_argument("--schematic", action="store_true", help="the rectifier schematic in place of the extracted layout")
    arguments = parser.parse_args()
    folder = spice.ROOT / arguments.folder
    cells = SCHEMATIC if arguments.schematic else EXTRACTED
    admittance, power = search_drive(folder, cells)
    parallel_ohm, parallel_farad = 1 / admittance.real, admittance.imag / OMEGA
    each, shunt = design(parallel_ohm, parallel_farad)
    source = "schematic" if arguments.schematic else "extracted layout"
    text = [f"* Generated by `python3 -m ribar.match` from a typical-corner run of the rectifier {source};",
            "* edit that script, not this file.",
            f"* Cold-start point: {10 * math.log10(power / 1e-3):.2f} dBm delivered, store held at {HOLD_V} V, rail off.",
            f"* Rectifier input: {parallel_ohm:.0f} ohm in parallel with {parallel_farad * 1e15:.0f} fF (differential).",
            f".param lmatch_ls={each:.4g}",
            f".param lmatch_cp={shunt:.4g}"]
    target = spice.ROOT / "benches/fixtures/match_values.sp"
    target.write_text("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
