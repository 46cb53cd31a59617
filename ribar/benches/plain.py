"""plain bench: our stage and pair against the plain cross-coupled cell of the same devices.

Each comparison prints a PCE gain in points only where both searches converged; a search that did
not converge prints a note and no figure. The row's figure (the pair at -5 dBm, 10 kOhm) fails the
bench when either of its searches did not converge.
"""

import sys

from ribar import steady

POINTS = [(-5.0, 10e3, 1.0, "m5dbm"), (-10.0, 20e3, 0.8, "m10dbm"), (-12.0, 100e3, 1.2, "m12dbm")]
TOPS = {
    "pair": (steady.rectifier_top("rectifier"), steady.rectifier_top("plain_rectifier")),
    "stage": (steady.stage_top("rect_stage"), steady.stage_top("plain_stage")),
}


def main():
    missing = []
    for target, load, precharge, tag in POINTS:
        for form, (ours, plain) in TOPS.items():
            share = 1.0 if form == "pair" else 0.5
            results = []
            for top in (ours, plain):
                label = f"{form}_{top.name}_{tag}"
                point, _ = steady.solve(top, target, load, precharge * share, label)
                if not point.converged:
                    print(f"* {label}: the operating-point search did not converge in {point.runs} runs; no figure")
                    continue
                results.append(point)
                steady.report(f"pce_{label}_pct", point.pce_pct)
                steady.report(f"residual_{label}_pct", 100 * point.residual)
            if len(results) < 2:
                if form == "pair" and tag == "m5dbm":
                    missing.append("pce_gain_pts")
                continue
            gain = results[0].pce_pct - results[1].pce_pct
            steady.report(f"gain_{form}_{tag}_pts", gain)
            if form == "pair" and tag == "m5dbm":
                steady.report("pce_gain_pts", gain)
    if missing:
        print(f"plain bench failed: no converged figure for {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
