"""CPU time of every bench at every corner that a row needs it, one signoff sim per bench and corner.

Each sim runs on one core (-j 1), several side by side. The time of a sim is the user and system
time of its process and everything it waited for, so the model bench's three ngspice workers count
in full. The planted faults, DRC, LVS and extraction are not timed here.
"""

import argparse
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("ribar", "rectifier", "detector", "detector_crossings")


def load(path):
    config = tomllib.loads((ROOT / path).read_text())
    if "include" in config:
        included = load(config["include"])
        for key, value in included.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def runs(name):
    """(bench, corner) pairs that the rows of one configuration need, in the order of its benches."""
    config = load(f"signoff/{name}.toml")
    corners = [corner["name"] for corner in config["corner"]]
    needed = {}
    for spec in config.get("spec", []):
        bench = spec["figure"].split(".")[0]
        needed.setdefault(bench, set()).update(spec.get("corners", corners))
    return [(bench["name"], corner) for bench in config.get("bench", []) for corner in corners
            if corner in needed.get(bench["name"], ())]


def timed(name, bench, corner, folder):
    out = folder / name / f"{bench}_{corner}"
    command = ["signoff", "sim", f"signoff/{name}.toml", bench, "--corner", corner, "-j", "1", "--out", str(out)]
    out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(f"{out}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return name, bench, corner, usage.ru_utime + usage.ru_stime, time.monotonic() - start, process.returncode


def table(rows):
    lines = ["=================== =========== ======== ========= ========",
             "Configuration       Bench       Corner   CPU (s)   Wall (s)",
             "=================== =========== ======== ========= ========"]
    for name, bench, corner, cpu, wall, _ in rows:
        lines.append(f"{name:<19} {bench:<11} {corner:<8} {cpu:>9.0f} {wall:>8.0f}")
    total = sum(row[3] for row in rows)
    lines.append(f"{'all':<19} {'':<11} {'':<8} {total:>9.0f} {'':>8}")
    lines.append(lines[0])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="sims side by side")
    parser.add_argument("--out", default="build/cputime")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS))
    args = parser.parse_args()
    folder = ROOT / args.out
    pairs = [(name, bench, corner) for name in args.configs for bench, corner in runs(name)]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda pair: timed(*pair, folder), pairs))
    text = table(rows)
    (folder / "table.rst").write_text(text + "\n")
    print(text)
    for name, bench, corner, _, _, code in rows:
        if code != 0:
            print(f"* signoff sim of {name} {bench} at {corner} exited {code} (a row missed or the bench failed; "
                  f"see {args.out}/{name}/{bench}_{corner}.log)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
