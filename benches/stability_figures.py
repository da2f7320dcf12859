"""Prints the least mu over the sweep of the stability bench and the least Re(Zin) at rfin above 10 GHz."""

import sys

from sweep_figures import SweepError, main, pick, read_sweep

MU = "stability_mu.txt"
REZIN = "stability_rezin.txt"
SWEEP_HZ = (0.1e9, 20e9)
LOW_HZ = (0.1e9, 1.3e9)
HIGH_HZ = (10e9, 20e9)


def require_span(columns, name, span):
    first, last = columns["frequency"][0], columns["frequency"][-1]
    if first > span[0] * (1 + 1e-6) or last < span[1] * (1 - 1e-6):
        raise SweepError(
            f"{name} is swept from {first / 1e9:g} to {last / 1e9:g} GHz, short of {span[0] / 1e9:g} to "
            f"{span[1] / 1e9:g} GHz")


def figures(folder):
    mu = read_sweep(folder / MU, ["mu"])
    require_span(mu, "mu", SWEEP_HZ)
    rezin = read_sweep(folder / REZIN, ["rezin"])
    require_span(rezin, "rezin", HIGH_HZ)

    least, frequency = pick(mu, "mu", min, SWEEP_HZ)
    least_low, _ = pick(mu, "mu", min, LOW_HZ)
    least_rezin, rezin_frequency = pick(rezin, "rezin", min, HIGH_HZ)
    return {
        "mu_min": least,
        "mu_min_ghz": frequency / 1e9,
        "mu_low_min": least_low,
        "rezin_high_min_ohm": least_rezin,
        "rezin_high_min_ghz": rezin_frequency / 1e9,
    }


if __name__ == "__main__":
    sys.exit(main("stability_figures", figures))
