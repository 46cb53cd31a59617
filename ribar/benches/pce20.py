"""pce20 bench: PCE at -20 dBm delivered into 100 kOhm on the store."""

from ribar import steady


def main():
    point, _ = steady.solve(steady.ribar_top(), -20.0, 100e3, steady.expected_level(-20.0, 100e3), "pce20")
    steady.print_point(point)


if __name__ == "__main__":
    main()
