"""vout bench: store voltage at -12 dBm delivered into 100 kOhm.

The search starts from the store level that a 60% PCE would give, under the clamp. A parameter
named precharge (signoff sim ... --at precharge=0.6) starts it elsewhere, which shows that the
answer does not hang on where the search began.
"""

import os

from ribar import measure, rawfile, steady


def main():
    start = float(os.environ.get("SIGNOFF_PRECHARGE", steady.expected_level(-12.0, 100e3)))
    point, _ = steady.solve(steady.ribar_top(), -12.0, 100e3, start, "vout")
    run = point.run
    t = rawfile.vector(run.plot, "time")
    steady.report("vout_v", measure.mean(t, rawfile.vector(run.plot, "vstore"), *run.window))
    steady.print_point(point, pce=False)
    print(f"* search started from a {start:g} V store")


if __name__ == "__main__":
    main()
