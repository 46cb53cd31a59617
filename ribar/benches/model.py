"""model bench: fits model/ribar.va at this corner from block runs, then runs the model.

Block runs, three at a time: the rectifier with its store held by a source on a staircase of
levels at five available powers, DC sweeps of the clamp, detector and load switch, the detector
bench's ramps, and transistor charges of 30 pF and 10 pF at -12 dBm available. The 30 pF charge
sets the internal-charge capacitance; the 10 pF one is only compared against.
"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ribar import measure, model_fit, rawfile, steady

ROOT = steady.ROOT
PERIOD = steady.PERIOD
LEVELS_V = (0.05, 0.25, 0.5, 0.75, 1.0, 1.2, 1.4, 1.6, 1.8)
# staircase at each available power in RF cycles: first hold, later holds, early and late windows,
# and the highest level held
# The gate coupling nodes settle slowly at low drive, so -20 dBm keeps 600-cycle holds. From -12 dBm
# up, 300-cycle holds move each held current by about 1% of the largest against 600-cycle ones.
# Above 1.0 V at -20 dBm and above 1.6 V at -16 dBm the rectifier's current is reversed or within
# 10 nA of zero at every corner, where the fit has nothing to take, so those levels are not held (a
# 2.8 nA forward point at 1.2 V, -20 dBm, ss_cold, took the fit's worst error to 100%).
HOLDS = {-20.0: (1500, 600, 150, 1.0),
         -16.0: (1200, 400, 100, 1.6),
         -12.0: (1000, 300, 100, 1.8),
         -8.0: (800, 300, 100, 1.8),
         -5.0: (800, 300, 100, 1.8)}
AVAILABLE_DBM = tuple(HOLDS)
COLDSTART_DBM = -12.0
CHARGE_FROM_V, CHARGE_TO_V = 0.6, 0.9
FIT_LOAD_F, COMPARE_LOAD_F = 30e-12, 10e-12
MODEL_STOP_S = 100e-6
# a transistor charge takes about 0.35 us per 10 pF at -12 dBm; a store held below 0.9 V by a
# faulty clamp must not run the whole circuit for long
CHARGE_STOP_PER_10PF_S = 1.5e-6
WORKERS = 3
TRIP_MARGIN_V = 0.03
RAMP_V_PER_S = 1e6
MIN_DELAY_S = 10e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def amplitude(available_dbm):
    return math.sqrt(200 * 10 ** ((available_dbm - 30) / 10))


def ngspice(folder, deck):
    """Run one deck in its own folder; any error line or failed measure stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise steady.BenchError(f"ngspice exited {done.returncode} in {folder}")
    for line in output.splitlines():
        low = line.strip().lower()
        if low.startswith(("error", "fatal")) or "failed!" in low or "timestep too small" in low:
            raise steady.BenchError(f"ngspice in {folder}: {line.strip()}")
    return output


def compile_model(target):
    """OpenVAF into target; every deck that loads it names it by its whole path."""
    done = subprocess.run(["openvaf", str(ROOT / "model/ribar.va"), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise steady.BenchError("openvaf failed: " + (done.stdout + done.stderr).strip()[-400:])
    return target


def printed(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})", output, re.M | re.I)
        if not found:
            raise steady.BenchError(f"ngspice printed no {name}")
        values[name] = float(found[-1])
    return values


class Bench:
    def __init__(self):
        files = steady.signoff_files()
        self.header, self.cells, self.folder = files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"], files["SIGNOFF_DIR"]
        self.match = steady.match_values()
        self.osdi = self.folder / "ribar.osdi"

    def preamble(self, title, *includes):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.cells}"']
        lines += [f'.include "{ROOT / path}"' for path in includes]
        return lines

    def drive(self, available_dbm):
        return [f'.include "{ROOT / "benches/fixtures/rf_drive.sp"}"',
                f"xsource src_p src_n rf_source amp={amplitude(available_dbm):.9g} freq=900e6",
                f"xmatch src_p src_n meter_p meter_n lmatch ls={self.match[steady.MATCH_LS]} "
                f"cp={self.match[steady.MATCH_CP]} q=30 freq=900e6",
                "vmeter_p meter_p rf_p 0", "vmeter_n meter_n rf_n 0"]

    # rectifier with its store held on a staircase

    def rectifier_grid(self, available_dbm):
        first, hold, window, highest = HOLDS[available_dbm]
        levels = [level for level in LEVELS_V if level <= highest]
        steps, windows, t = [], [], 0.0
        for k, level in enumerate(levels):
            steps.append((t + (2e-9 if k else 0.0), level))
            t += (hold if k else first) * PERIOD
            steps.append((t, level))
            windows.append((t - 2 * window * PERIOD, t - window * PERIOD, t))
        lines = self.preamble("rectifier, store held on a staircase") + self.drive(available_dbm)
        lines += ["xrect rf_p rf_n vstore 0 rectifier",
                  "vhold vstore 0 pwl(" + " ".join(f"{when:.6g} {level:g}" for when, level in steps) + ")",
                  ".control", "set num_threads=1", "save v(rf_p) v(rf_n) i(vmeter_p) i(vmeter_n) i(vhold)",
                  f"tran 20p {t:.6g} 0 20p", "let pin = v(rf_p)*i(vmeter_p) + v(rf_n)*i(vmeter_n)"]
        for k, (a, b, c) in enumerate(windows):
            lines += [f"meas tran early{k} avg i(vhold) from={a:.6g} to={b:.6g}",
                      f"meas tran late{k} avg i(vhold) from={b:.6g} to={c:.6g}",
                      f"meas tran power{k} avg pin from={b:.6g} to={c:.6g}"]
        lines += [".endc", ".end"]
        output = ngspice(self.folder / f"grid{available_dbm:+.0f}", "\n".join(lines) + "\n")
        values = printed(output, [f"{kind}{k}" for k in range(len(levels)) for kind in ("early", "late", "power")])
        rows = []
        for k, level in enumerate(levels):
            late, early = values[f"late{k}"], values[f"early{k}"]
            rows.append(dict(available_dbm=available_dbm, v=level, current=late, power=values[f"power{k}"],
                             settle=abs(late - early)))
        return rows

    # clamp, detector and switch sweeps

    def sweeps(self):
        lines = self.preamble("clamp, detector and load switch sweeps")
        lines += ["vclamp nclamp 0 0", "xclamp nclamp 0 clamp",
                  "vdet ndet 0 0", "xdet ndet pg 0 detector", "cpg pg 0 10f",
                  "vsw nsw 0 1.2", "vrail rail 0 0", "xswitch nsw nsw nsw rail 0 load_switch",
                  ".control", "set num_threads=1",
                  "dc vclamp 0 1.9 0.01", "write clamp.raw v(nclamp) i(vclamp)",
                  "dc vdet 0 1.9 0.01", "write detector_up.raw v(ndet) v(pg) i(vdet)",
                  "dc vdet 1.9 0 -0.01", "write detector_down.raw v(ndet) v(pg) i(vdet)",
                  "dc vrail 0 1.8 0.02 vsw 0.6 1.8 0.2", "write switch.raw v(nsw) v(rail) i(vrail)",
                  ".endc", ".end"]
        folder = self.folder / "sweeps"
        ngspice(folder, "\n".join(lines) + "\n")
        return {name: rawfile.last(folder / f"{name}.raw") for name in ("clamp", "detector_up", "detector_down", "switch")}

    # detector bench ramps, with the kit and cells that signoff supplies here

    def detector_ramps(self):
        lines = []
        for line in (ROOT / "benches/detector.sp").read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".lib":
                continue
            if words and words[0].lower() == ".include":
                target = (ROOT / "benches" / words[1]).resolve()
                if "build" in target.parts:
                    continue
                line = f'.include "{target}"'
            lines.append(line)
        lines.insert(1, f'.include "{self.header}"')
        lines.insert(2, f'.include "{self.cells}"')
        output = ngspice(self.folder / "detector", "\n".join(lines) + "\n")
        return printed(output, ["vth_rise_v", "vth_fall_v", "t_release_us", "vstore_first_pg_v"])

    # transistor charge of a plain capacitor at -12 dBm available

    def transistor_charge(self, capacitance):
        stop = capacitance / 10e-12 * CHARGE_STOP_PER_10PF_S
        lines = self.preamble(f"transistor charge of {capacitance * 1e12:g} pF") + self.drive(COLDSTART_DBM)
        lines += ["xrect rf_p rf_n vstore 0 rectifier", "xclamp vstore 0 clamp", "xdet vstore pg 0 detector",
                  "cpg pg 0 10f", f"cload vstore 0 {capacitance:g}",
                  ".control", "set num_threads=1", "save v(vstore) v(rf_p) v(rf_n) i(vmeter_p) i(vmeter_n)",
                  f"stop when v(vstore) > {CHARGE_TO_V + 0.02:g}",
                  f"tran 20p {stop:.6g} 0 20p uic",
                  "let pin = v(rf_p)*i(vmeter_p) + v(rf_n)*i(vmeter_n)",
                  "write charge.raw v(vstore) pin", ".endc", ".end"]
        folder = self.folder / f"charge{capacitance * 1e12:.0f}p"
        ngspice(folder, "\n".join(lines) + "\n")
        plot = rawfile.last(folder / "charge.raw")
        t = rawfile.vector(plot, "time")
        span = model_fit.charge_span(t, rawfile.vector(plot, "vstore"), CHARGE_FROM_V, CHARGE_TO_V)
        if span is None:
            return None
        return span[1] - span[0], measure.mean(t, rawfile.vector(plot, "pin"), *span)

    # the model itself

    def model_run(self, label, card, pdel_dbm, load, stop, measures, names):
        folder = self.folder / label
        lines = self.preamble(f"model: {label}", "spice/store.sp") + [card.rstrip(),
                 f"nmodel vstore pg rail 0 ribar pdel_dbm={pdel_dbm:.6g} en=1", load,
                 "rrail rail 0 100k", ".ic v(vstore)=0",
                 ".control", f"pre_osdi {self.osdi}", "set num_threads=1",
                 f"tran 1n {stop:.6g} 0 10n uic"] + measures + (["print " + " ".join(names)] if names else []) + [".endc", ".end"]
        return printed(ngspice(folder, "\n".join(lines) + "\n"), names)


def fit(grid, blocks, ramps, charge30):
    report = {}

    # rectifier, forward points only
    points = [row for row in grid if row["power"] > 0 and row["current"] > 0]
    skipped = len(grid) - len(points)
    pdel = np.array([measure.dbm(row["power"]) for row in points])
    v = np.array([row["v"] for row in points])
    current = np.array([row["current"] for row in points])
    group = np.array([row["available_dbm"] for row in points])
    rectifier, _ = model_fit.fit_rectifier(pdel, v, current)
    report["rectifier_fit_max_pct"] = model_fit.rectifier_residual(rectifier, pdel, v, current, group)
    report["grid_points_skipped"] = skipped
    report["grid_settle_max_pct"] = max(100 * row["settle"] / max(abs(r["current"]) for r in grid if r["available_dbm"] == row["available_dbm"])
                                        for row in grid)

    # clamp
    sweep = blocks["clamp"]
    clamp, report["clamp_fit_max_pct"] = model_fit.fit_clamp(rawfile.vector(sweep, "v(nclamp)"),
                                                             -rawfile.vector(sweep, "i(vclamp)"))

    # detector drain, each sweep where pg holds its state
    detector = {}
    for name, key, high in (("detector_up", "lo", False), ("detector_down", "hi", True)):
        sweep = blocks[name]
        vs, pg = rawfile.vector(sweep, "v(ndet)"), rawfile.vector(sweep, "v(pg)")
        state = (pg > 0.5 * vs) if high else (pg < 0.5 * vs)
        # the comparator draws a crossover spike just before it trips, which the cubic leaves out
        held = vs >= vs[state].min() + TRIP_MARGIN_V if high else vs <= vs[state].max() - TRIP_MARGIN_V
        inside = state & held & (vs > 0.05)
        coefficients, error = model_fit.fit_detector(vs[inside], -rawfile.vector(sweep, "i(vdet)")[inside])
        for n, value in enumerate(coefficients, 1):
            detector[f"det_{key}{n}"] = value
        report[f"detector_{key}_fit_max_na"] = 1e9 * error

    # switch
    sweep = blocks["switch"]
    v_store, v_rail = rawfile.vector(sweep, "v(nsw)"), rawfile.vector(sweep, "v(rail)")
    inside = v_rail <= v_store
    switch, report["switch_fit_max_pct"] = model_fit.fit_switch(v_store[inside], v_rail[inside],
                                                                rawfile.vector(sweep, "i(vrail)")[inside])

    # thresholds: a state relaxing from 1 (or 0) crosses 1/2 after tau ln 2
    thresholds = {"vth_rise": ramps["vth_rise_v"], "vth_fall": ramps["vth_fall_v"],
                  "tau_fall": ramps["t_release_us"] * 1e-6 / math.log(2),
                  "tau_rise": rise_delay(ramps) / math.log(2)}

    # internal charge from the 30 pF run, at the power that run took
    c_int = 0.0
    if charge30 is None:
        print(f"* the 30 pF transistor run never reached {CHARGE_TO_V:g} V, so c_int is 0")
    else:
        time30, power30 = charge30
        pdel30 = measure.dbm(power30)
        low = detector_low(detector)

        def net(level):
            return (model_fit.rectifier_current(rectifier, pdel30, level) - model_fit.clamp_current(clamp, level)
                    - low(level))

        c_int = model_fit.internal_capacitance(time30, FIT_LOAD_F, net, CHARGE_FROM_V, CHARGE_TO_V)
        report["c_int_pf"] = 1e12 * c_int
        if c_int < 0:
            print(f"* the 30 pF run charged faster than the static current allows; c_int {1e12 * c_int:.3f} pF is held at 0")
            c_int = 0.0
    params = dict(rectifier, **clamp, **detector, **switch, **thresholds, c_int=c_int,
                  p_ref_dbm=model_fit.P_REF_DBM, reverse=model_fit.REVERSE)
    return params, report


def rise_delay(ramps):
    """Delay of pg behind the rising threshold on the 1 V/us ramp, with a floor for a detector that leads."""
    return max((ramps["vstore_first_pg_v"] - ramps["vth_rise_v"]) / RAMP_V_PER_S, MIN_DELAY_S)


def detector_low(detector):
    coefficients = [detector["det_lo1"], detector["det_lo2"], detector["det_lo3"]]
    return lambda level: model_fit.detector_current(coefficients, level)


def coldstart_power(grid, vth_rise):
    """Delivered power at -12 dBm available, averaged over the held levels up to the rising threshold."""
    powers = [row["power"] for row in grid if row["available_dbm"] == COLDSTART_DBM and row["v"] <= vth_rise]
    if not powers or min(powers) <= 0:
        raise steady.BenchError("no held level below the rising threshold took power at -12 dBm available")
    return float(np.mean(powers))


def main():
    bench = Bench()
    with ThreadPoolExecutor(WORKERS) as pool:
        charges = {c: pool.submit(bench.transistor_charge, c) for c in (FIT_LOAD_F, COMPARE_LOAD_F)}
        grids = [pool.submit(bench.rectifier_grid, p) for p in AVAILABLE_DBM]
        blocks = pool.submit(bench.sweeps)
        ramps = pool.submit(bench.detector_ramps)
        grid = [row for future in grids for row in future.result()]
        blocks, ramps = blocks.result(), ramps.result()
        charge30, charge10 = charges[FIT_LOAD_F].result(), charges[COMPARE_LOAD_F].result()

    params, report = fit(grid, blocks, ramps, charge30)
    card = model_fit.model_card("ribar", params)
    (bench.folder / "model_card.sp").write_text(card)
    (bench.folder / "grid.csv").write_text("available_dbm,v,current_a,power_w,settle_a\n" + "".join(
        f"{r['available_dbm']:g},{r['v']:g},{r['current']:.6e},{r['power']:.6e},{r['settle']:.3e}\n" for r in grid))

    pdel_cold = measure.dbm(coldstart_power(grid, params["vth_rise"]))
    compile_model(bench.osdi)

    # 100 pF cold start at -12 dBm available
    cold = model_coldstart(bench, card, pdel_cold)

    steady.report("t_pg_us", cold["t_pg"], 1e6)
    steady.report("pg_rose", cold["rose"])
    steady.report("pdel_coldstart_dbm", pdel_cold)
    if not cold["rose"]:
        print(f"* pg did not rise in the model's {MODEL_STOP_S * 1e6:g} us cold start; t_pg_us is the run's length")

    # charges: 30 pF checks the fit, 10 pF is the comparison
    for label, capacitance, transistor in (("charge30", FIT_LOAD_F, charge30), ("charge10", COMPARE_LOAD_F, charge10)):
        if transistor is None:
            print(f"* the {label} transistor run never reached {CHARGE_TO_V:g} V, so it has no charge time")
            continue
        time, power = transistor
        model = model_charge(bench, label, card, measure.dbm(power), capacitance)
        if model is None:
            print(f"* the {label} model run never reached {CHARGE_TO_V:g} V, so it has no charge time")
            continue
        error = 100 * abs(model - time) / time
        if label == "charge10":
            steady.report("charge_err_pct", error)
            steady.report("charge_model_ns", model, 1e9)
            steady.report("charge_transistor_ns", time, 1e9)
            steady.report("charge_pdel_dbm", measure.dbm(power))
        else:
            steady.report("fit_charge30_err_pct", error)

    # fitted levels and the fit's residuals
    for name in ("vth_rise", "vth_fall"):
        steady.report(f"{name}_v", params[name])
    steady.report("tau_rise_us", params["tau_rise"], 1e6)
    steady.report("tau_fall_us", params["tau_fall"], 1e6)
    for name, value in report.items():
        steady.report(name, value)


def model_charge(bench, label, card, pdel_dbm, capacitance):
    bench.model_run(label, card, pdel_dbm, f"cload vstore 0 {capacitance:g}", 40 * capacitance / 10e-12 * 1e-6,
                    ["write charge.raw v(vstore)"], [])
    plot = rawfile.last(bench.folder / label / "charge.raw")
    span = model_fit.charge_span(rawfile.vector(plot, "time"), rawfile.vector(plot, "vstore"), CHARGE_FROM_V, CHARGE_TO_V)
    return None if span is None else span[1] - span[0]


def model_coldstart(bench, card, pdel_dbm):
    values = bench.model_run("coldstart", card, pdel_dbm, "xstore vstore 0 store", MODEL_STOP_S,
                             ["let pg_margin = v(pg) - 0.5*v(vstore)",
                              "meas tran pg_peak max pg_margin",
                              f"let t_pg = {MODEL_STOP_S:.6g}",
                              "if pg_peak > 0.02",
                              "  meas tran t_pg when pg_margin=0.02 rise=1",
                              "end"],
                             ["t_pg"])
    return {"t_pg": values["t_pg"], "rose": int(values["t_pg"] < 0.999 * MODEL_STOP_S)}


if __name__ == "__main__":
    try:
        main()
    except (steady.BenchError, model_fit.FitError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
