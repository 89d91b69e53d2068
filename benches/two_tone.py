"""Prints two-tone IMD3 of each mode at its per-tone output, from the waveforms that two_tone.sp wrote."""

import math
import os
import sys
from pathlib import Path

# One BLAS thread: the fit is small, and more threads only contend with the simulator for cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

CARRIER_HZ = 900e6
TONES_HZ = (898e6, 902e6)
PRODUCTS_HZ = (894e6, 906e6)
HARMONICS = 8
SIDEBANDS_HZ = 18e6
TARGETS_DBM = {"hp": 5.0, "lp": -5.0}
WINDOW_S = 250e-9
WINDOW_TOLERANCE_S = 1e-12
FEWEST_SAMPLES = 2000
LOAD_OHM = 50.0
UNEXPLAINED_DB = -30.0
LARGEST_CONDITION = 1e3
TONE_SPLIT_DB = 1.0
EXTRAPOLATION_DB = 0.3


class TwoToneError(ValueError):
    pass


def read_index(text):
    levels = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 5:
            raise TwoToneError(f"line {number} holds {len(words)} fields, not mode pin_dbm from_s to_s waveform")
        mode, name = words[0], words[4]
        if mode not in TARGETS_DBM:
            raise TwoToneError(f"line {number} names the mode {mode!r}")
        try:
            pin, start, stop = (float(word) for word in words[1:4])
        except ValueError:
            raise TwoToneError(f"line {number} is not a level: {line!r}") from None
        if not all(map(math.isfinite, (pin, start, stop))):
            raise TwoToneError(f"line {number} holds a value that is not finite: {line!r}")
        if abs(stop - start - WINDOW_S) > WINDOW_TOLERANCE_S:
            raise TwoToneError(f"line {number} measures over {stop - start:.4g} s, not {WINDOW_S:g} s")
        levels.append({"mode": mode, "pin_dbm": pin, "from_s": start, "to_s": stop, "waveform": name})
    return levels


def read_waveform(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if number == 1 and words[0] == "time":
            continue
        if len(words) != 2:
            raise TwoToneError(f"line {number} holds {len(words)} values, not time and voltage")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise TwoToneError(f"line {number} is not a sample: {line!r}") from None
    if not rows:
        raise TwoToneError("no samples")
    time, voltage = np.array(rows).T
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(time)):
        raise TwoToneError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise TwoToneError("time does not ascend")
    return time, voltage


def window(time, voltage, start, stop):
    if time[0] > start or time[-1] < stop:
        raise TwoToneError(f"the waveform runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < FEWEST_SAMPLES:
        raise TwoToneError(f"{inside.sum()} samples in the window, fewer than {FEWEST_SAMPLES}")
    edges = np.interp([start, stop], time, voltage)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], voltage[inside], [edges[1]])))


def fit_frequencies():
    """Each harmonic of the carrier with its sidebands: odd orders 2 MHz off the 4 MHz grid, even on it."""
    frequencies = []
    for order in range(HARMONICS + 1):
        offsets = np.arange(2e6 if order % 2 else 0.0, SIDEBANDS_HZ + 1, 4e6)
        for offset in offsets:
            frequencies.append(order * CARRIER_HZ + offset)
            if order > 0 and offset > 0:
                frequencies.append(order * CARRIER_HZ - offset)
    return np.array(sorted(frequencies))


def amplitudes(time, voltage):
    """Peak amplitude of every component of fit_frequencies(), by a least-squares fit.

    Over 250 ns the components of one parity are orthogonal, but an even-order component sits half
    a cycle off an odd-order one, so plain I/Q correlation lets the strong second harmonic leak
    into the third-order products by a few tenths of a dB. The fit removes that leakage. It is
    weighted by the trapezoidal rule over the uneven time steps, and its normal equations are
    well conditioned because the components are nearly orthogonal."""
    frequencies = fit_frequencies()
    phases = 2 * np.pi * np.outer(time, frequencies[1:])
    basis = np.column_stack([np.ones_like(time), np.cos(phases), np.sin(phases)])
    steps = np.diff(time)
    weights = np.concatenate(([steps[0]], steps[1:] + steps[:-1], [steps[-1]])) / 2
    weighted = basis * weights[:, None]
    gram = basis.T @ weighted
    condition = np.linalg.cond(gram)
    if not condition < LARGEST_CONDITION:
        raise TwoToneError(f"the fit is ill-conditioned ({condition:.3g})")
    solution = np.linalg.solve(gram, weighted.T @ voltage)

    residual = voltage - basis @ solution
    unexplained = 10 * math.log10(np.sum(weights * residual**2) / np.sum(weights * voltage**2))
    if unexplained > UNEXPLAINED_DB:
        raise TwoToneError(f"the components leave {unexplained:.1f} dB of the power unexplained, "
                           f"more than {UNEXPLAINED_DB:g} dB")
    count = len(frequencies) - 1
    peaks = np.hypot(solution[1:count + 1], solution[count + 1:])
    return dict(zip(frequencies, np.concatenate(([abs(solution[0])], peaks))))


def amplitude_at(found, frequency):
    nearest = min(found, key=lambda candidate: abs(candidate - frequency))
    return found[nearest]


def power_dbm(peak_volts):
    if peak_volts <= 0:
        raise TwoToneError("a component is exactly zero")
    return 10 * math.log10(peak_volts**2 / (2 * LOAD_OHM) / 1e-3)


def level_figures(time, voltage):
    """Per-tone output, the mean of the two tones' powers, and the worse product against it.

    The mean is the output per tone that the rows name. At 4 MHz spacing the tones differ by about
    0.05 dB, so the smaller tone would move the figure by less than that."""
    found = amplitudes(time, voltage)
    tones = [power_dbm(amplitude_at(found, frequency)) for frequency in TONES_HZ]
    products = [power_dbm(amplitude_at(found, frequency)) for frequency in PRODUCTS_HZ]
    if abs(tones[0] - tones[1]) > TONE_SPLIT_DB:
        raise TwoToneError(f"the tones differ by {abs(tones[0] - tones[1]):.2f} dB")
    tone = 10 * math.log10((10 ** (tones[0] / 10) + 10 ** (tones[1] / 10)) / 2)
    return {"tone_dbm": tone, "imd3_dbc": max(products) - tone}


def at_target(points, target):
    """IMD3 at the target per-tone output, between the two measured levels around it.

    Beyond the measured outputs it extrapolates by the nearest two levels' slope, but only within
    EXTRAPOLATION_DB, and says how far it went."""
    if len(points) < 2:
        raise TwoToneError(f"{len(points)} level, fewer than 2")
    points = sorted(points, key=lambda point: point["pin_dbm"])
    tones = [point["tone_dbm"] for point in points]
    if any(later <= earlier for earlier, later in zip(tones, tones[1:])):
        raise TwoToneError("the per-tone output does not rise with the drive")

    beyond = 0.0
    for index in range(len(points) - 1):
        if tones[index] <= target <= tones[index + 1]:
            break
    else:
        if target < tones[0]:
            index, beyond = 0, tones[0] - target
        else:
            index, beyond = len(points) - 2, target - tones[-1]
        if beyond > EXTRAPOLATION_DB:
            raise TwoToneError(f"{target:g} dBm per tone lies {beyond:.2f} dB outside the measured "
                               f"{tones[0]:.2f} to {tones[-1]:.2f} dBm")

    low, high = points[index], points[index + 1]
    fraction = (target - low["tone_dbm"]) / (high["tone_dbm"] - low["tone_dbm"])
    return {
        "imd3_dbc": low["imd3_dbc"] + fraction * (high["imd3_dbc"] - low["imd3_dbc"]),
        "tone_dbm": target,
        "bracket_low_dbm": low["tone_dbm"],
        "bracket_high_dbm": high["tone_dbm"],
        "extrapolated_db": beyond,
    }


def measure(folder, index_name):
    levels = read_index((folder / index_name).read_text())
    figures = {}
    for mode, target in TARGETS_DBM.items():
        points = []
        for level in (level for level in levels if level["mode"] == mode):
            path = folder / level["waveform"]
            try:
                time, voltage = window(*read_waveform(path.read_text()), level["from_s"], level["to_s"])
                points.append({"pin_dbm": level["pin_dbm"], **level_figures(time, voltage)})
            except TwoToneError as error:
                raise TwoToneError(f"{path.name}: {error}") from None
        try:
            found = at_target(points, target)
        except TwoToneError as error:
            raise TwoToneError(f"{mode}: {error}") from None
        figures.update({f"{mode}_{name}": value for name, value in found.items()})
    return figures


def main():
    if len(sys.argv) != 2:
        print("two_tone.py: give the index file that two_tone.sp wrote", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder, sys.argv[1])
    except OSError as error:
        print(f"two_tone.py: {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 1
    except TwoToneError as error:
        print(f"two_tone.py: {folder / sys.argv[1]}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
