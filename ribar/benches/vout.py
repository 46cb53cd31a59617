"""vout bench: store voltage at -12 dBm delivered into 100 kOhm.

The search starts from a 1.2 V store. A parameter named precharge (signoff sim ... --at precharge=0.6)
starts it elsewhere, which shows that the answer does not hang on where the search began.
"""

import os

from ribar import measure, rawfile, steady

START_V = 1.2


def main():
    start = float(os.environ.get("SIGNOFF_PRECHARGE", START_V))
    point, _ = steady.solve(steady.ribar_top(), -12.0, 100e3, start, "vout")
    run = point.run
    t = rawfile.vector(run.plot, "time")
    steady.report("vout_v", measure.mean(t, rawfile.vector(run.plot, "vstore"), *run.window))
    steady.print_point(point, pce=False)
    print(f"* search started from a {start:g} V store")


if __name__ == "__main__":
    main()
