"""Prints Rollett K and the magnitude of delta over 0.1 to 3 GHz, and S11 at 900 MHz and its worst from 850 to
950 MHz, for the high- and low-power modes."""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

BAND_HZ = (0.1e9, 3e9)
CARRIER_HZ = 900e6
CHANNEL_HZ = (850e6, 950e6)
EDGE_TOLERANCE = 1e-6
FEWEST_POINTS = 10
UNILATERAL_K = 1e9
MATCHED_S11_DB = -200.0


class StabilityError(ValueError):
    pass


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2
    denominator = 2 * np.abs(s12 * s21)

    # K is unbounded where S12 S21 vanishes; it is reported as a large finite number with the
    # numerator's sign, so that a unilateral stage still prints a figure the limits can judge.
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(denominator > 0, numerator / denominator, np.sign(numerator) * UNILATERAL_K)
    return k, delta


def in_band(network):
    frequency = network.f
    low, high = BAND_HZ
    if frequency.size == 0 or frequency.min() > low * (1 + EDGE_TOLERANCE) \
            or frequency.max() < high * (1 - EDGE_TOLERANCE):
        raise StabilityError(f"the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if inside.sum() < FEWEST_POINTS:
        raise StabilityError(f"{inside.sum()} frequencies in the band, fewer than {FEWEST_POINTS}")
    return frequency[inside], network.s[inside]


def s11_db(frequency, s):
    """|S11| in dB at the carrier, interpolated linearly in magnitude between the nearest frequencies."""
    if not frequency[0] <= CARRIER_HZ <= frequency[-1]:
        raise StabilityError(f"the sweep does not reach {CARRIER_HZ / 1e6:g} MHz")
    magnitude = float(np.interp(CARRIER_HZ, frequency, np.abs(s[:, 0, 0])))

    # A perfect match reads as MATCHED_S11_DB, so that it still prints a finite figure.
    return 20 * np.log10(max(magnitude, 10 ** (MATCHED_S11_DB / 20)))


def s11_band_db(frequency, s):
    """Worst |S11| in dB from 850 to 950 MHz, over the sweep's points inside and both band edges."""
    low, high = CHANNEL_HZ
    if not (frequency[0] <= low and high <= frequency[-1]):
        raise StabilityError(f"the sweep does not cover {low / 1e6:g} to {high / 1e6:g} MHz")
    magnitude = np.abs(s[:, 0, 0])
    inside = magnitude[(frequency > low) & (frequency < high)]
    edges = np.interp(CHANNEL_HZ, frequency, magnitude)
    worst = float(np.max(np.concatenate((inside, edges))))
    return 20 * np.log10(max(worst, 10 ** (MATCHED_S11_DB / 20)))


def stability_figures(network):
    if network.nports != 2:
        raise StabilityError(f"{network.nports} ports, not 2")
    frequency, s = in_band(network)
    if not np.all(np.isfinite(s)):
        raise StabilityError("an S-parameter is not finite")
    k, delta = rollett(s)
    worst = int(np.argmin(k))
    return {"k_min": k[worst], "k_min_ghz": frequency[worst] / 1e9, "delta_max": delta.max(),
            "s11_db": s11_db(frequency, s), "s11_band_db": s11_band_db(frequency, s)}


def read_network(path):
    # scikit-rf raises many kinds of errors on a damaged file, not only OSError and ValueError.
    try:
        return skrf.Network(str(path))
    except Exception as error:
        raise StabilityError(f"cannot read it as a Touchstone file: {error}") from None


def main():
    if len(sys.argv) != 3:
        print("stability.py: give the high-power and the low-power .s2p files", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    for mode, name in zip(("hp", "lp"), sys.argv[1:]):
        path = folder / name
        try:
            if not path.is_file():
                raise StabilityError("no such file")
            found = stability_figures(read_network(path))
        except StabilityError as error:
            print(f"stability.py: {path}: {error}", file=sys.stderr)
            return 1
        figures.update({f"{mode}_{figure}": value for figure, value in found.items()})

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
