"""Steady-state runs at a delivered power: the operating-point search of the PCE benches.

Each run precharges the store (and every inner node, from the previous run), settles for 200 RF
cycles and averages over the next 100. The store precharge is moved by secant until the window's
mean net store current is within 1% of the load current, and the source amplitude is rescaled in
the same runs until the delivered power is within 0.1 dB of the target. The secant steers by the
window's current, or by the store's change over the whole run where that is large. The
rectifier's cycle-averaged levels must move by less than 1 mV over the window. Where only they
still move, the next run settles for 600 cycles, and any later one for 2000.

A run restarts from the rectifier's node voltages at the end of the previous one, scaled to the
new precharge. They are taken in the last cycle at the instant the pins sit at the source's
open-circuit voltage, and the source restarts at that phase. ngspice's operating point with those
nodes held then puts the pins where they were, with no DC current through the match, and it sets
the clamp, detector and switch to their quasi-static state at the precharge. That matters because
the clamp's sense node, left to itself, lags the store by microseconds. Restarting without an
operating point (uic) instead leaves the devices' inner nodes at 0 V, which can stall the first step.
"""

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, rawfile

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
SETTLE_CYCLES = 200
AVERAGE_CYCLES = 100
PRESETTLE_CYCLES = 600
FIRST_CREEP_CYCLES = 600
CREEP_CYCLES = 2000
MAX_STEP = 20e-12
ROOT = Path(__file__).resolve().parent.parent

RESIDUAL_LIMIT = 0.01
POWER_TOLERANCE_DB = 0.1
DRIFT_LIMIT_V = 1e-3
COARSE_POWER_DB = 1.0
COARSE_RESIDUAL = 0.1  # beyond this the delivered power says little: find the store level first
FINE_RESIDUAL = 0.03  # within this the power is close to its value at the level, so small errors are mended too
DEFAULT_POWER_GAIN = 1.0  # dB of delivered power per dB of amplitude until two moves of the drive show it
POWER_GAIN_RANGE = (0.5, 4.0)
PHASE = "@phase"
PRECHARGE_FLOOR = 0.02
SECANT_MIN_STEP_V = 5e-3
SWING_SHARE = 0.05  # a whole-run store move above this share of the load current steers the secant
MAX_STEP_V = 0.15
STALL_STEP_V = 2e-4  # a whole-run step below this leaves the precharge where it was
MAX_RUNS = 30
MAX_SEARCH_CYCLES = 9000  # after the presettle; with MAX_RUNS it bounds a search's time
MAIN_SHARE = 0.1  # main rectifier devices against the auxiliary ones, by width

# L-match fixture values, designed at tt for the cold-start point
MATCH_LS = "lmatch_ls"
MATCH_CP = "lmatch_cp"


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Top:
    """What the deck places between the match and the load. `dut` lines use the nodes rf_p, rf_n, vstore."""

    name: str
    includes: list
    dut: list
    levels: tuple  # node prefixes whose cycle-averaged levels must settle
    restart: tuple  # node prefixes carried from run to run; the rest come from the operating point
    load_node: str = "vstore"


@dataclasses.dataclass
class Run:
    delivered_w: float
    net_current_a: float
    load_current_a: float
    load_power_w: float
    store_power_w: float
    drift_v: float
    drift_node: str
    vstore_v: float
    state: dict
    plot: dict
    window: tuple
    run_net_current_a: float = None  # the store's change over the whole run, as a mean current


@dataclasses.dataclass
class OperatingPoint:
    run: Run
    amplitude: float
    precharge: float
    runs: int
    converged: bool
    slope: float = None  # the secant's last slope of net store current against precharge

    @property
    def residual(self):
        return abs(self.run.net_current_a) / abs(self.run.load_current_a)

    @property
    def pce_pct(self):
        return measure.pce_pct(self.run.load_power_w + self.run.store_power_w, self.run.delivered_w)


def signoff_files():
    """The header and netlist that signoff hands a command bench; a missing one stops the bench."""
    found = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value or not Path(value).exists():
            raise BenchError(f"{key} is not set or names nothing; run this bench through signoff")
        found[key] = Path(value)
    return found


def ribar_top(en_high=False, load_node="vstore"):
    """The whole IP; the load sits on the store or, with en high, on the rail."""
    lines = ["xdut rf_p rf_n vstore pg en vload 0 ribar", "ren en " + ("vstore" if en_high else "0") + " 100k"]
    if load_node != "vload":
        lines.append("rrail vload 0 1meg")
    return Top("ribar", ["spice/store.sp", "spice/ribar.sp"], lines,
               ("xdut.xrect.", "xdut.xclamp."), ("xdut.xrect.",), load_node)


def rectifier_top(cell):
    """A bare rectifier (our extracted cell or the plain reference) on the 100 pF store."""
    return Top(cell, ["spice/store.sp", "benches/fixtures/plain_stage.sp"],
               [f"xdut rf_p rf_n vstore 0 {cell}", "xstore vstore 0 store"], ("xdut.",), ("xdut.",))


def stage_top(cell):
    """One stage from vss to the store."""
    return Top(cell, ["spice/store.sp", "benches/fixtures/plain_stage.sp"],
               [f"xdut rf_p rf_n 0 vstore 0 {cell}", "xstore vstore 0 store"], ("xdut.",), ("xdut.",))


def match_values():
    text = (ROOT / "benches/fixtures/match_values.sp").read_text()
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param":
            values[words[1].lower()] = words[2]
    if MATCH_LS not in values or MATCH_CP not in values:
        raise BenchError("benches/fixtures/match_values.sp lacks lmatch_ls or lmatch_cp")
    return values


class Simulator:
    """Writes and runs one deck per run in its own folder under the bench's folder."""

    def __init__(self, top, load_ohm, folder, header, cells):
        self.top, self.load_ohm, self.folder = top, load_ohm, Path(folder)
        self.header, self.cells = header, cells
        self.count = 0
        self.match = match_values()

    def deck(self, amplitude, precharge, state, cycles):
        stop = cycles * PERIOD
        phase = state.get(PHASE, 0.0) if state else 0.0
        lines = [f"* {self.top.name} steady-state run", f'.include "{self.header}"', f'.include "{self.cells}"']
        lines += [f'.include "{ROOT / path}"' for path in self.top.includes]
        lines += [f'.include "{ROOT / "benches/fixtures/rf_drive.sp"}"',
                  f".param lmatch_ls={self.match[MATCH_LS]} lmatch_cp={self.match[MATCH_CP]}",
                  f"xsource src_p src_n rf_source amp={amplitude:.9g} freq={FREQUENCY:g} phase={phase:.6g}",
                  f"xmatch src_p src_n meter_p meter_n lmatch ls={{lmatch_ls}} cp={{lmatch_cp}} q=30 freq={FREQUENCY:g}",
                  "vmeter_p meter_p rf_p 0", "vmeter_n meter_n rf_n 0"]
        lines += self.top.dut
        if self.load_ohm is not None:
            lines += [f"rload {self.top.load_node} load_meter {self.load_ohm:g}", "vmeter_load load_meter 0 0"]
        # replica MIM unit on a 1 V/us ramp: the store's capacitance at this corner
        lines += ["xreplica replica 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30",
                  f"vreplica replica 0 pwl(0 0 {stop:.6g} {stop * 1e6:.6g})"]
        if state:
            lines += [f".ic v({node})={value:.6g}" for node, value in sorted(state.items()) if node != PHASE]
        else:
            lines.append(f".ic v(vstore)={precharge:.6g}")
        lines += [".control", "set num_threads=1", "save all",
                  f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
                  "write run.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, amplitude, precharge, state=None, cycles=SETTLE_CYCLES + AVERAGE_CYCLES):
        self.count += 1
        folder = self.folder / f"run{self.count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        plot = self._ngspice(folder, self.deck(amplitude, precharge, state, cycles))
        return self.measure(plot, cycles, (state or {}).get(PHASE, 0.0))

    def _ngspice(self, folder, deck):
        (folder / "deck.sp").write_text(deck)
        (folder / "run.raw").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "ngspice.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not (folder / "run.raw").exists():
            raise BenchError(f"ngspice failed in {folder}; see ngspice.log")
        for line in (done.stdout + done.stderr).splitlines():
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower():
                raise BenchError(f"ngspice in {folder}: {line.strip()}")
        plot = rawfile.last(folder / "run.raw")
        (folder / "run.raw").unlink()
        return plot

    def measure(self, plot, cycles, phase):
        t = rawfile.vector(plot, "time")
        stop = float(t[-1])
        if abs(stop - cycles * PERIOD) > 0.01 * PERIOD:
            raise BenchError(f"the run ended at {stop:g} s, not after {cycles} cycles")
        start = stop - AVERAGE_CYCLES * PERIOD
        vstore = rawfile.vector(plot, "vstore")
        unit = -measure.mean(t, rawfile.vector(plot, "i(vreplica)"), start, stop) / 1e6
        capacitance = unit * 55
        delivered = pin_power(plot, start, stop)
        drift, drift_node = 0.0, ""
        for name, values in plot.items():
            if name.startswith(self.top.levels) and "#" not in name and not name.startswith("i("):
                moved = measure.level_drift(t, values, PERIOD, start, stop)
                if abs(moved) > abs(drift):
                    drift, drift_node = moved, name
        state = restart_state(plot, t, phase, self.top.restart)
        if self.load_ohm is None:
            # no load of the bench's own: the residual is taken against the current that the
            # delivered power could supply at the store voltage
            load_current, load_power = delivered / measure.mean(t, vstore, start, stop), 0.0
        else:
            i_load = rawfile.vector(plot, "i(vmeter_load)")
            load_current = measure.mean(t, i_load, start, stop)
            load_power = measure.mean(t, rawfile.vector(plot, self.top.load_node) * i_load, start, stop)
        return Run(delivered_w=delivered,
                   net_current_a=measure.net_store_current(t, vstore, capacitance, start, stop, PERIOD),
                   load_current_a=load_current,
                   load_power_w=load_power,
                   store_power_w=measure.store_power(t, vstore, capacitance, start, stop, PERIOD),
                   drift_v=drift, drift_node=drift_node, vstore_v=measure.value_at(t, vstore, stop),
                   state=state, plot=plot, window=(start, stop),
                   run_net_current_a=measure.net_store_current(t, vstore, capacitance, 0.0, stop, PERIOD))


def restart_state(plot, t, phase, prefixes):
    """Rectifier node voltages where the pin last rose through the source's open-circuit voltage, and the phase there."""
    across = rawfile.vector(plot, "xsource.sp") - rawfile.vector(plot, "rf_p")
    found = [when for when in measure.crossings(t, across, 0.0, "rise") if when >= t[-1] - 1.5 * PERIOD]
    if not found:
        raise BenchError("the source never rose through the pin voltage in the last cycle")
    when = found[-1]
    state = {name: float(np.interp(when, t, values)) for name, values in plot.items()
             if "#" not in name and (name.startswith(prefixes) or name == "vstore")}
    state[PHASE] = (phase + 360.0 * FREQUENCY * when) % 360.0
    return state


def scaled_state(state, old, new):
    """Inner nodes moved in proportion to the store, which keeps the stage ladder's shape."""
    if not state or old <= 0:
        return state
    return {name: value if name == PHASE else value * new / old for name, value in state.items()}


def find_operating_point(simulate, target_dbm, amplitude, precharge, load_ohm, log=print,
                         presettle=PRESETTLE_CYCLES, max_runs=MAX_RUNS, swing_share=SWING_SHARE, state=None, slope=None,
                         max_cycles=MAX_SEARCH_CYCLES):
    """Secant on the precharge, steered together with the amplitude; simulate(amplitude, precharge, state, cycles) -> Run.

    Every run moves the precharge by secant on the store's net current. Once the store is near its
    level, the same run also moves the amplitude by the delivered power's error over the slope of
    power against amplitude (in dB) seen between earlier moves, since the rectifier's input
    resistance falls as the drive rises. Every run starts its inner nodes from the end of the
    previous one, scaled to the new precharge. A state and slope from an earlier search of the same
    bench stand in for the presettle run and the first guess of the slope.
    """
    if state is None:
        first = simulate(amplitude, precharge, None, presettle)
        state, precharge = first.state, max(first.vstore_v, 0.05)
    default_slope = -2.0 / (load_ohm or 5e3)
    slope, gain = slope or default_slope, DEFAULT_POWER_GAIN
    previous, last_drive, runs, cycles, creeps, result = None, None, 0, 0, 0, None
    sides = {}  # by steering kind: the last precharges with the store rising and falling, at this amplitude
    settle = SETTLE_CYCLES
    while runs < max_runs and cycles < max_cycles:
        result = simulate(amplitude, precharge, scaled_state(state, state.get("vstore", precharge), precharge),
                          settle + AVERAGE_CYCLES)
        runs += 1
        cycles += settle + AVERAGE_CYCLES
        run_amplitude, run_precharge = amplitude, precharge
        settle = SETTLE_CYCLES
        state = result.state
        residual = abs(result.net_current_a) / abs(result.load_current_a)
        log(f"run {runs}: amp {amplitude:.4g} V, precharge {precharge:.4f} V, delivered {delivered_text(result.delivered_w)}, "
            f"residual {100 * residual:.2f}%, drift {1e3 * result.drift_v:.2f} mV at {result.drift_node}")
        error_db = measure.dbm(result.delivered_w) - target_dbm if result.delivered_w > 0 else None
        settled = abs(result.drift_v) <= DRIFT_LIMIT_V
        if residual <= RESIDUAL_LIMIT and settled and error_db is not None and abs(error_db) <= POWER_TOLERANCE_DB:
            return OperatingPoint(result, amplitude, precharge, runs, True, slope)

        # drive: the power means little while the store is far from its level, or above it and sending power back
        retune = error_db is not None and abs(error_db) > POWER_TOLERANCE_DB and (
            residual <= FINE_RESIDUAL or (residual <= COARSE_RESIDUAL and abs(error_db) > COARSE_POWER_DB))
        if retune:
            drive = (20 * math.log10(amplitude), error_db)
            if last_drive is not None and drive[0] != last_drive[0]:
                found = (drive[1] - last_drive[1]) / (drive[0] - last_drive[0])
                gain = min(max(found, POWER_GAIN_RANGE[0]), POWER_GAIN_RANGE[1])
            last_drive = drive
            amplitude *= 10 ** (max(min(-error_db / gain, 10.0), -10.0) / 20)
            sides = {}

        # store
        if residual <= RESIDUAL_LIMIT:
            # Near its level the store stays put while the drive moves. Where only the inner levels
            # still move, run on from where the last run ended with a longer settle, since every
            # restart kicks the slow gate nodes by about the same amount. At -10 dBm and above 600
            # cycles let them settle; at -20 dBm they take microseconds, so later settles are long.
            previous = None
            if not retune:
                precharge = state.get("vstore", precharge)
                settle = CREEP_CYCLES if creeps else FIRST_CREEP_CYCLES
                creeps += 1
            continue
        # Where the store moved far over the whole run, the secant steers by that move. The
        # window's current alone misleads where the clamp conducts: its sense node lags the
        # store, so the store swings through its level and the window can catch it passing by.
        steer, whole_run = result.net_current_a, False
        if result.run_net_current_a is not None and abs(result.run_net_current_a) > swing_share * abs(result.load_current_a):
            steer, whole_run = result.run_net_current_a, True
        if previous and abs(precharge - previous[0]) >= SECANT_MIN_STEP_V:
            found = (steer - previous[1]) / (precharge - previous[0])
            # a secant over a short step is mostly run-to-run noise; keep the old slope then
            if default_slope * 1000 <= found <= default_slope / 10:
                slope = found
        # a pair from another amplitude says nothing of this one's slope
        previous = None if retune else (precharge, steer)
        step = max(min(-steer / slope, MAX_STEP_V), -MAX_STEP_V)
        if not retune:
            # The net current bends sharply where the clamp takes over, so a secant step can jump
            # past the level; once runs on both sides are known, the step stays between them.
            side = sides.setdefault(whole_run, [None, None, None])
            this = 0 if steer > 0 else 1
            if side[2] == this and side[1 - this]:
                # the same side twice: halve the far end's weight (Illinois), so the interval shrinks from both ends
                side[1 - this] = (side[1 - this][0], side[1 - this][1] / 2)
            side[this], side[2] = (precharge, steer), this
            below, above = side[:2]
            if below and above and below[0] < above[0] and not below[0] < precharge + step < above[0]:
                step = below[0] + (above[0] - below[0]) * below[1] / (below[1] - above[1]) - precharge
        if whole_run and abs(step) < STALL_STEP_V:
            # The whole run says the store holds its level while the window still misses, so a
            # restart at the same precharge would repeat the same run: run on in time instead.
            precharge = state.get("vstore", precharge)
            continue
        if precharge <= PRECHARGE_FLOOR and step < 0 and not retune:
            break  # no operating point above the floor at this drive
        precharge = max(precharge + step, PRECHARGE_FLOOR)
    return OperatingPoint(result, run_amplitude, run_precharge, runs, False, slope)


def delivered_text(watts):
    """Delivered power for the log; a store above its level sends power back, which has no dBm."""
    return f"{measure.dbm(watts):.3f} dBm" if watts > 0 else f"{1e6 * watts:.3f} uW (back to the source)"


def expected_level(target_dbm, load_ohm, pce=0.6, ceiling=1.55):
    """First guess of the store level: the load takes pce of the delivered power, and the clamp caps the store."""
    return min(math.sqrt(pce * 10 ** ((target_dbm - 30) / 10) * load_ohm), ceiling)


def pin_power(plot, start, stop):
    """Mean power into both RF pins between start and stop, from the vmeter_p and vmeter_n probes."""
    return measure.delivered_power(rawfile.vector(plot, "time"), rawfile.vector(plot, "rf_p"), rawfile.vector(plot, "i(vmeter_p)"),
                                   rawfile.vector(plot, "rf_n"), rawfile.vector(plot, "i(vmeter_n)"), start, stop)


def initial_amplitude(target_dbm):
    """Open-circuit amplitude of each source half that makes the available power 3 dB above the target."""
    return math.sqrt(200 * 10 ** ((target_dbm + 3 - 30) / 10))


def solve(top, target_dbm, load_ohm, precharge, label, log=None, swing_share=SWING_SHARE, start=None, same_nodes=False):
    """One search; start is an earlier search of the same bench near this point, whose amplitude and
    store level it starts from, and with same_nodes also its rectifier's node voltages and slope."""
    files = signoff_files()
    folder = files["SIGNOFF_DIR"] / label
    simulator = Simulator(top, load_ohm, folder, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"])
    log = log or (lambda line: print(f"{label}: {line}", file=sys.stderr))
    amplitude, state, slope = initial_amplitude(target_dbm), None, None
    if start is not None:
        amplitude, precharge = start.amplitude, start.precharge
        if same_nodes:
            state, slope = start.run.state, start.slope
    return find_operating_point(simulator.run, target_dbm, amplitude, precharge, load_ohm, log,
                                swing_share=swing_share, state=state, slope=slope), simulator


def report(name, value, unit_scale=1.0):
    print(f"{name} = {value * unit_scale:.6g}")


def off_half_vgs(plot, devices, window):
    """Largest off-half |Vgs| of the main devices of the rectifier.

    The main devices, with their sources on the rails, are every MOSFET at least a tenth as wide
    as the widest. That holds for the schematic (W 20 and 40 um against 0.42 um) and for the
    extracted cell, where each 5 um finger is a device of its own and may list its source first.
    An NMOS is in its off half while its drain is above its source, a PMOS while its drain is
    below; the figure is the gate's drive towards conduction then.
    """
    t = rawfile.vector(plot, "time")
    inside = (t >= window[0]) & (t <= window[1])
    worst, where = -math.inf, ""
    widest = max((device[2] for device in devices.values()), default=0.0)
    main = {name for name, device in devices.items() if device[2] >= MAIN_SHARE * widest}
    for name in sorted(main):
        model, (drain, gate, source, body), _ = devices[name]
        if drain == body != source:
            # extraction lists a finger's terminals in either order; the source is on the body's rail
            drain, source = source, drain
        voltage = {node: (np.zeros_like(t) if node == "0" else rawfile.vector(plot, node)) for node in (drain, gate, source)}
        if "nfet" in model:
            off = inside & (voltage[drain] > voltage[source])
            drive = voltage[gate] - voltage[source]
        else:
            off = inside & (voltage[drain] < voltage[source])
            drive = voltage[source] - voltage[gate]
        if off.any() and float(drive[off].max()) > worst:
            worst, where = float(drive[off].max()), name
    if where == "":
        raise BenchError("no main rectifier device was found to measure the off-half gate drive")
    return worst, where


def rectifier_devices(cells_path, instance="xdut.xrect", top_nodes=("rf_p", "rf_n", "vstore", "0")):
    """{device: (model, [d, g, s, b], width)} of the MOSFETs of the rectifier under the bench's top instance.

    The rectifier comes from the bench's netlist, flat once extracted; an inner node of a flat cell
    is then xdut.xrect.x1_a in place of xdut.xrect.x1.a.
    """
    flat = netlist.flatten(netlist.subcircuits(Path(cells_path).read_text()), instance, "rectifier", list(top_nodes))
    return {name: device for name, device in flat.items() if "fet" in device[0]}


def print_point(point, pce=True):
    """The figures every steady-state bench prints beside its own."""
    if pce:
        report("pce_pct", point.pce_pct)
    report("pdel_dbm", measure.dbm(point.run.delivered_w))
    report("residual_pct", 100 * point.residual)
    report("drift_mv", 1e3 * abs(point.run.drift_v))
    report("search_runs", point.runs)
    report("converged", 1 if point.converged else 0)
