"""pce bench: PCE at -10 dBm delivered into 20 kOhm on the store."""

from ribar import steady


def main():
    point, simulator = steady.solve(steady.ribar_top(), -10.0, 20e3, steady.expected_level(-10.0, 20e3), "pce")
    run = point.run
    gate, device = steady.off_half_vgs(run.plot, steady.rectifier_devices(simulator.cells), run.window)
    steady.print_point(point)
    steady.report("vgs_off_max_v", gate)
    print(f"* largest off-half gate drive at {device}")


if __name__ == "__main__":
    main()
