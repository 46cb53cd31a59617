"""stress bench: the largest voltage across any two terminals of any device, up to -5 dBm delivered.

Three cases: -5 dBm delivered with en low (the store on the clamp), -5 dBm delivered with en high
and 47 kOhm on the rail, and a cold start from the en-low search's source, raised so that it
delivers at least -5 dBm up to the first pg rise. The figure comes from every node voltage that the
runs saved and the devices of the simulated netlist.
"""

import re
import subprocess
import sys
from pathlib import Path

from ribar import measure, netlist, rawfile, steady

COLDSTART = steady.ROOT / "benches/coldstart.sp"
POWER_DBM = -5.0

# Until pg rises the low store takes about 0.4 dB less of the en-low source's power than the clamped
# store does, and there 1 dB more available power gives only about 0.7 dB more delivered, so the
# cold start runs this far above the en-low source.
COLDSTART_MARGIN_DB = 0.7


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


def available_power_dbm(amplitude):
    """Available power of the centre-tapped source, amp^2/200 (benches/fixtures/rf_drive.sp)."""
    return measure.dbm(amplitude**2 / 200)


def coldstart_deck(files, available_dbm):
    """The coldstart bench's deck at another available power, saving every node, with the pin currents metered."""
    lines = [f"* cold start at {available_dbm:.4f} dBm available, every node saved",
             f'.include "{files["SIGNOFF_HEADER"]}"', f'.include "{files["SIGNOFF_NETLIST"]}"']
    metered = False
    for line in COLDSTART.read_text().splitlines()[1:]:
        if line.startswith(".lib") or "build/xschem" in line:
            continue
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            line = f'.include "{(COLDSTART.parent / match[1]).resolve()}"'
        line = re.sub(r"^\.param pav_dbm=\S+", f".param pav_dbm={available_dbm:.6g}", line)
        line = re.sub(r"^save .*", "save all", line)
        line = re.sub(r"^write coldstart\.raw.*", "write coldstart.raw", line)
        if re.match(r"^xmatch\s+src_p\s+src_n\s+rf_p\s+rf_n\s", line):
            line = line.replace(" rf_p rf_n ", " meter_p meter_n ", 1)
            lines.append(line)
            lines += ["vmeter_p meter_p rf_p 0", "vmeter_n meter_n rf_n 0"]
            metered = True
            continue
        lines.append(line)
    if not metered:
        raise steady.BenchError(f"no match from src_p src_n to rf_p rf_n in {COLDSTART}, so the pin power cannot be metered")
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
    found = {name: float(value) for name, value in found.items()}

    # delivered power from the start up to the first pg rise, as in the steady runs' window
    found["delivered_w"] = steady.pin_power(plot, float(rawfile.vector(plot, "time")[0]), 1e-6 * found["t_pg_us"])
    return plot, found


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
    point, _ = steady.solve(steady.ribar_top(en_high=False), POWER_DBM, None, 1.7, "stress_en_low", swing_share=0.0)
    steady_case("en_low", point)

    # the en-high store sits on the clamp too, a few millivolts lower, so that search starts where this one ended
    point, _ = steady.solve(steady.ribar_top(en_high=True, load_node="vload"), POWER_DBM, 47e3, 1.6, "stress_en_high",
                            swing_share=0.0, start=point, same_nodes=True)
    steady_case("en_high", point)

    steady.report("residual_pct", max(100 * each.residual for each in points.values()))
    steady.report("drift_mv", max(1e3 * abs(each.run.drift_v) for each in points.values()))

    # cold start from the en-low source, its own error from -5 dBm made up
    en_low = points["en_low"]
    available = (available_power_dbm(en_low.amplitude) + POWER_DBM - measure.dbm(en_low.run.delivered_w)
                 + COLDSTART_MARGIN_DB)
    plot, found = run_coldstart(files, available)
    cases["coldstart"] = stress(plot, devices)
    steady.report("pav_coldstart_dbm", available)
    steady.report("pdel_coldstart_dbm", measure.dbm(found["delivered_w"]))
    steady.report("vstore_first_pg_v", found["vstore_first_pg_v"])
    steady.report("t_pg_coldstart_us", found["t_pg_us"])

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
