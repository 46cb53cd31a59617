"""plain bench: our stage and pair against the plain cross-coupled cell of the same devices."""

from ribar import steady

POINTS = [(-5.0, 10e3, 1.0, "m5dbm"), (-10.0, 20e3, 0.8, "m10dbm"), (-12.0, 100e3, 1.2, "m12dbm")]
TOPS = {
    "pair": (steady.rectifier_top("rectifier"), steady.rectifier_top("plain_rectifier")),
    "stage": (steady.stage_top("rect_stage"), steady.stage_top("plain_stage")),
}


def main():
    for target, load, precharge, tag in POINTS:
        for form, (ours, plain) in TOPS.items():
            share = 1.0 if form == "pair" else 0.5
            results = []
            for top in (ours, plain):
                point, _ = steady.solve(top, target, load, precharge * share, f"{form}_{top.name}_{tag}")
                results.append(point)
                steady.report(f"pce_{form}_{top.name}_{tag}_pct", point.pce_pct)
                steady.report(f"residual_{form}_{top.name}_{tag}_pct", 100 * point.residual)
            gain = results[0].pce_pct - results[1].pce_pct
            steady.report(f"gain_{form}_{tag}_pts", gain)
            if form == "pair" and tag == "m5dbm":
                steady.report("pce_gain_pts", gain)


if __name__ == "__main__":
    main()
