"""vout bench: store voltage at -12 dBm delivered into 100 kOhm."""

from ribar import measure, rawfile, steady


def main():
    point, _ = steady.solve(steady.ribar_top(), -12.0, 100e3, 1.2, "vout")
    run = point.run
    t = rawfile.vector(run.plot, "time")
    steady.report("vout_v", measure.mean(t, rawfile.vector(run.plot, "vstore"), *run.window))
    steady.print_point(point, pce=False)


if __name__ == "__main__":
    main()
