"""Main job: the whole-circuit cold start at the typical corner, with a plot of store, pg and rail."""

import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "build/coldstart_tt.png"


def plot(raw, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = rawfile.last(raw)
    t = rawfile.vector(data, "time") * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, label in (("vstore", "store"), ("pg", "pg"), ("vload", "load rail")):
        axes.plot(t, rawfile.vector(data, name), label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Cold start at -12 dBm available, tt, extracted rectifier and detector", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


def main():
    print("cold start at tt: running the whole circuit in ngspice (several minutes)", flush=True)
    began = time.time()
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        job = subprocess.Popen(["signoff", "sim", "signoff/ribar.toml", "coldstart", "--corner", "tt"], cwd=ROOT,
                               stdout=out, stderr=err, text=True)
        while job.poll() is None:
            time.sleep(1)
            print(f"\r  running for {time.time() - began:4.0f} s", end="", flush=True)
        print()
        out.seek(0)
        err.seek(0)
        print(out.read().strip())
        if job.returncode != 0:
            print(err.read().strip(), file=sys.stderr)
            return job.returncode
    found = sorted((ROOT / "build/signoff").glob("ribar.sim.coldstart/**/coldstart.raw"), key=lambda path: path.stat().st_mtime)
    if not found:
        print("the cold start wrote no coldstart.raw", file=sys.stderr)
        return 1
    plot(found[-1], PLOT)
    print(f"cold start done in {time.time() - began:.0f} s; plot in {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
