"""plain bench: our stage and pair against the plain cross-coupled cell of the same devices.

The row reads only the pair at -5 dBm into 10 kOhm, which is all that a sign-off run computes. With
the parameter extended (signoff sim ... plain --at extended=1, or make plain) the bench also compares
one stage, and both forms at -10 and -12 dBm. Each comparison prints a PCE gain in points only where
both searches converged; a search that did not converge prints a note and no figure. The row's
figure fails the bench when either of its searches did not converge.
"""

import os
import sys

from ribar import steady

POINTS = [(-5.0, 10e3, "m5dbm"), (-10.0, 20e3, "m10dbm"), (-12.0, 100e3, "m12dbm")]
TOPS = {
    "pair": (steady.rectifier_top("rectifier"), steady.rectifier_top("plain_rectifier")),
    "stage": (steady.stage_top("rect_stage"), steady.stage_top("plain_stage")),
}
ROW = ("pair", "m5dbm")


def main():
    extended = float(os.environ.get("SIGNOFF_EXTENDED", "0")) != 0
    missing = []
    for target, load, tag in POINTS:
        for form, (ours, plain) in TOPS.items():
            if not extended and (form, tag) != ROW:
                continue
            results, start = [], None
            for top in (ours, plain):
                label = f"{form}_{top.name}_{tag}"
                # the plain cell starts from the amplitude and store level that our cell's search found
                point, _ = steady.solve(top, target, load, steady.expected_level(target, load), label,
                                        start=start)
                if not point.converged:
                    print(f"* {label}: the operating-point search did not converge in {point.runs} runs; no figure")
                    continue
                start = point
                results.append(point)
                steady.report(f"pce_{label}_pct", point.pce_pct)
                steady.report(f"residual_{label}_pct", 100 * point.residual)
            if len(results) < 2:
                if (form, tag) == ROW:
                    missing.append("pce_gain_pts")
                continue
            gain = results[0].pce_pct - results[1].pce_pct
            steady.report(f"gain_{form}_{tag}_pts", gain)
            if (form, tag) == ROW:
                steady.report("pce_gain_pts", gain)
    if missing:
        print(f"plain bench failed: no converged figure for {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
