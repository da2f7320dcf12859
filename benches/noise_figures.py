"""Prints the worst noise figure over the band that the noise bench swept."""

import sys

from sweep_figures import main, pick, read_sweep

SPECTRUM = "noise_figure.txt"


def figures(folder):
    columns = read_sweep(folder / SPECTRUM, ["nf"])
    worst, frequency = pick(columns, "nf", max)
    return {"nf_db": worst, "nf_worst_ghz": frequency / 1e9}


if __name__ == "__main__":
    sys.exit(main("noise_figures", figures))
