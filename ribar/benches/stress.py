"""stress bench: the largest voltage across any two terminals of any device, up to -5 dBm delivered.

Three cases: -5 dBm delivered with en low (the store on the clamp), -5 dBm delivered with en high
and 47 kOhm on the rail, and a cold start at -5 dBm available. The figure comes from every node
voltage that the runs saved and the devices of the simulated netlist.
"""

import re
import subprocess
import sys
from pathlib import Path

from ribar import measure, netlist, rawfile, steady

COLDSTART = steady.ROOT / "benches/coldstart.sp"


def ip_devices(cells_path):
    texts = [Path(cells_path).read_text()] + [(steady.ROOT / path).read_text()
                                              for path in ("spice/store.sp", "spice/ribar.sp")]
    flat = netlist.flatten(netlist.subcircuits(*texts), "xdut", "ribar", ["rf_p", "rf_n", "vstore", "pg", "en", "vload", "0"])
    return {name: nodes for name, (_, nodes, _) in flat.items()}


def stress(plot, devices, window=None):
    t = rawfile.vector(plot, "time")
    keep = slice(None) if window is None else (t >= window[0]) & (t <= window[1])
    voltages = {"0": t[keep] * 0}
    for nodes in devices.values():
        for node in nodes:
            if node not in voltages:
                voltages[node] = rawfile.vector(plot, node)[keep]
    return measure.largest_terminal_voltage(devices, voltages)


def coldstart_deck(files, available_dbm):
    """The coldstart bench's deck at another available power, saving every node."""
    lines = [f"* cold start at {available_dbm} dBm available, every node saved",
             f'.include "{files["SIGNOFF_HEADER"]}"', f'.include "{files["SIGNOFF_NETLIST"]}"']
    for line in COLDSTART.read_text().splitlines()[1:]:
        if line.startswith(".lib") or "build/xschem" in line:
            continue
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            line = f'.include "{(COLDSTART.parent / match[1]).resolve()}"'
        line = re.sub(r"^\.param pav_dbm=\S+", f".param pav_dbm={available_dbm}", line)
        line = re.sub(r"^save .*", "save all", line)
        line = re.sub(r"^write coldstart\.raw.*", "write coldstart.raw", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_coldstart(files, available_dbm):
    folder = files["SIGNOFF_DIR"] / "coldstart"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(coldstart_deck(files, available_dbm))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0 or not (folder / "coldstart.raw").exists():
        raise steady.BenchError(f"the cold start failed in {folder}; see ngspice.log")
    found = dict(re.findall(r"(?m)^\s*(vstore_first_pg_v|t_pg_us)\s*=\s*(\S+)", output))
    if "vstore_first_pg_v" not in found:
        raise steady.BenchError(f"pg never rose in the cold start at {available_dbm} dBm; see {folder}/ngspice.log")
    plot = rawfile.last(folder / "coldstart.raw")
    (folder / "coldstart.raw").unlink()
    return plot, {name: float(value) for name, value in found.items()}


def main():
    files = steady.signoff_files()
    devices = ip_devices(files["SIGNOFF_NETLIST"])
    cases, points = {}, {}

    def steady_case(case, point):
        points[case] = point
        cases[case] = stress(point.run.plot, devices)
        steady.report(f"pdel_{case}_dbm", measure.dbm(point.run.delivered_w))
        steady.report(f"residual_{case}_pct", 100 * point.residual)
        steady.report(f"drift_{case}_mv", 1e3 * abs(point.run.drift_v))
        steady.report(f"vstore_{case}_v", point.run.vstore_v)

    # the store sits on the clamp in both steady cases, whose lag makes the window a poor guide at
    # any distance, so both steer by the whole run
    point, _ = steady.solve(steady.ribar_top(en_high=False), -5.0, None, 1.7, "stress_en_low", swing_share=0.0)
    steady_case("en_low", point)

    # the en-high store sits on the clamp too, a few millivolts lower, so that search starts where this one ended
    point, _ = steady.solve(steady.ribar_top(en_high=True, load_node="vload"), -5.0, 47e3, 1.6, "stress_en_high",
                            swing_share=0.0, start=point, same_nodes=True)
    steady_case("en_high", point)

    steady.report("residual_pct", max(100 * each.residual for each in points.values()))
    steady.report("drift_mv", max(1e3 * abs(each.run.drift_v) for each in points.values()))

    plot, found = run_coldstart(files, -5.0)
    cases["coldstart"] = stress(plot, devices)
    steady.report("vstore_first_pg_v", found["vstore_first_pg_v"])
    steady.report("t_pg_m5dbm_us", found["t_pg_us"])

    for case, (volts, _, _) in cases.items():
        steady.report(f"vmax_{case}_v", volts)
    worst = max(cases.items(), key=lambda item: item[1][0])
    volts, device, pair = worst[1]
    steady.report("vmax_v", volts)
    print(f"* largest terminal voltage in case {worst[0]}: {device} between {pair[0]} and {pair[1]}")


if __name__ == "__main__":
    try:
        main()
    except (steady.BenchError, measure.MeasureError, netlist.NetlistError, rawfile.RawError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        sys.exit(1)
