"""Model tables from transistor sweeps, and P1dB and IMD3 from what the model put out."""

import math
import os

# One BLAS thread: the transforms are small, and more threads only contend with the simulator.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from sweep import SweepError, compression  # noqa: E402

LOAD_OHM = 50.0
SOURCE_PHASE_DEG = -90.0
TRANSISTOR_COLUMNS = ("pin_dbm", "out_i_v", "out_q_v", "pdc_w", "vdd_a", "vddm_a", "vddl_a")
MODEL_COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg")
TWO_TONE_COLUMNS = ("tone_dbm", "sample", "in_re", "in_im", "out_re", "out_im")
TONE_SPLIT_DB = 1.0
GRID_TOLERANCE = 1e-6
TARGETS_DBM = {"hp": 5.0, "lp": -5.0}


class ModelError(ValueError):
    pass


def read_columns(text, names):
    """Rows of numbers under a '# name ...' line that names exactly these columns."""
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("#"):
            named = line.lstrip()[1:].split()
            if named and named[0] == names[0]:
                if tuple(named) != tuple(names):
                    raise ModelError(f"line {number} names the columns {' '.join(named)}, not {' '.join(names)}")
                header = number
            continue
        if header is None:
            raise ModelError(f"line {number} comes before the column names {' '.join(names)}")
        if len(words) != len(names):
            raise ModelError(f"line {number} holds {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"line {number} is not a row of numbers: {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise ModelError(f"line {number} holds a value that is not finite: {line!r}")
        rows.append(values)
    if header is None:
        raise ModelError(f"no line names the columns {' '.join(names)}")
    if not rows:
        raise ModelError("no rows")
    return {name: np.array([row[index] for row in rows]) for index, name in enumerate(names)}


def ascending(values, what):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{what} does not ascend")


# Transistor sweeps

def transistor_sweep(text):
    """Output power and transmission phase of each step from its 900 MHz I and Q at RFOUT.

    The deck correlates v(RFOUT) with cos and sin of the carrier, so a component B cos(wt + theta)
    reads I = B/2 cos(theta) and Q = -B/2 sin(theta). The source is a sine, -90 degrees on the same
    reference, and the phase is taken against it and unwrapped along the sweep."""
    columns = read_columns(text, TRANSISTOR_COLUMNS)
    ascending(columns["pin_dbm"], "pin_dbm")
    peak = 2 * np.hypot(columns["out_i_v"], columns["out_q_v"])
    if np.any(peak <= 0):
        raise ModelError("a step has no 900 MHz output")
    theta = np.degrees(np.arctan2(-columns["out_q_v"], columns["out_i_v"]))
    phase = np.degrees(np.unwrap(np.radians(theta - SOURCE_PHASE_DEG)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    return {
        "pin_dbm": columns["pin_dbm"],
        "pout_dbm": 10 * np.log10(peak**2 / (2 * LOAD_OHM) / 1e-3),
        "phase_deg": phase,
        "pdc_w": columns["pdc_w"],
        "current_a": columns["vdd_a"] + columns["vddm_a"] + columns["vddl_a"],
    }


def table_text(sweep, title):
    """A model table: available input power, gain and phase, one row a step."""
    lines = [f"# {title}", "# pin_dbm gain_db phase_deg"]
    for pin, pout, phase in zip(sweep["pin_dbm"], sweep["pout_dbm"], sweep["phase_deg"]):
        lines.append(f"{pin:.4f} {pout - pin:.6f} {phase:.6f}")
    return "\n".join(lines) + "\n"


def p1db(pin_dbm, pout_dbm):
    """Output P1dB and its input, by the sign-off sweeps' own rule (sweep.py)."""
    columns = {"pin_dbm": list(pin_dbm), "pout_dbm": list(pout_dbm)}
    try:
        gain, index, fraction = compression(columns)
    except SweepError as error:
        raise ModelError(str(error)) from None
    pout = pout_dbm[index] + fraction * (pout_dbm[index + 1] - pout_dbm[index])
    pin = pin_dbm[index] + fraction * (pin_dbm[index + 1] - pin_dbm[index])
    return {"gain_db": gain, "p1db_dbm": pout, "pin_p1db_dbm": pin, "index": index}


def fine_p1db(sweep, small_signal_gain_db):
    """P1dB of a fine sweep that starts in compression, against the coarse sweep's small-signal gain.

    The 1 dB crossing must fall between two fine steps, so that the fine sweep brackets it."""
    pin, pout = sweep["pin_dbm"], sweep["pout_dbm"]
    gain = pout - pin
    target = small_signal_gain_db - 1
    if not gain[0] > target:
        raise ModelError(f"the fine sweep starts at {pin[0]:.2f} dBm with {gain[0]:.3f} dB of gain, past the "
                         f"1 dB crossing at {target:.3f} dB")
    for index in range(len(gain) - 1):
        if gain[index] > target >= gain[index + 1]:
            fraction = (gain[index] - target) / (gain[index] - gain[index + 1])
            return {
                "gain_db": small_signal_gain_db,
                "p1db_dbm": pout[index] + fraction * (pout[index + 1] - pout[index]),
                "pin_p1db_dbm": pin[index] + fraction * (pin[index + 1] - pin[index]),
                "index": index,
            }
    raise ModelError(f"the fine sweep ends at {pin[-1]:.2f} dBm before the gain falls to {target:.3f} dB")


def phase_change(phase_deg, reference_deg):
    """Phase against a reference taken on another run, folded into -180 to 180 degrees."""
    return (np.asarray(phase_deg) - reference_deg + 180.0) % 360.0 - 180.0


def p1db_error(model_dbm, transistor_dbm):
    return abs(model_dbm - transistor_dbm)


# Model runs

def model_sweep(text):
    columns = read_columns(text, MODEL_COLUMNS)
    ascending(columns["pin_dbm"], "pin_dbm")
    return columns


def read_two_tone_header(text):
    for line in text.splitlines():
        words = line.lstrip("# ").split()
        if words and words[0] == "two_tone":
            fields = dict(zip(words[1::2], words[2::2]))
            try:
                return {name: float(fields[name]) for name in ("tone_a_hz", "tone_b_hz", "period_s", "samples")}
            except (KeyError, ValueError):
                raise ModelError(f"the two-tone header is not understood: {line!r}") from None
    raise ModelError("no two-tone header")


def components(samples, period_s, frequencies):
    """Complex amplitude of each frequency over one whole period of the envelope."""
    count = len(samples)
    time = period_s * np.arange(count) / count
    found = []
    for frequency in frequencies:
        cycles = frequency * period_s
        if abs(cycles - round(cycles)) > GRID_TOLERANCE:
            raise ModelError(f"{frequency:g} Hz is not a whole number of cycles in {period_s:g} s")
        found.append(np.mean(samples * np.exp(-2j * np.pi * frequency * time)))
    return found


def dbm(amplitude):
    if abs(amplitude) == 0:
        raise ModelError("a component is exactly zero")
    return 10 * math.log10(abs(amplitude) ** 2)


def two_tone_levels(text):
    """Per-tone output and IMD3 at each level of a model two-tone run.

    IMD3 is the worse third-order product against the mean power of the two tones, as the
    transistor two_tone bench reads it, so the order in which the tones are given does not matter."""
    header = read_two_tone_header(text)
    columns = read_columns(text, TWO_TONE_COLUMNS)
    count = int(header["samples"])
    tone_a, tone_b = header["tone_a_hz"], header["tone_b_hz"]
    if tone_a == tone_b:
        raise ModelError("the two tones are at one frequency")
    products = (2 * tone_a - tone_b, 2 * tone_b - tone_a)

    levels = []
    for level in np.unique(columns["tone_dbm"]):
        rows = columns["tone_dbm"] == level
        if rows.sum() != count or np.any(columns["sample"][rows] != np.arange(count)):
            raise ModelError(f"the level {level:g} dBm does not hold samples 0 to {count - 1} in order")
        output = columns["out_re"][rows] + 1j * columns["out_im"][rows]
        tone_powers = [dbm(amplitude) for amplitude in components(output, header["period_s"], (tone_a, tone_b))]
        product_powers = [dbm(amplitude) for amplitude in components(output, header["period_s"], products)]
        if abs(tone_powers[0] - tone_powers[1]) > TONE_SPLIT_DB:
            raise ModelError(f"the tones differ by {abs(tone_powers[0] - tone_powers[1]):.2f} dB at {level:g} dBm")
        tone = 10 * math.log10((10 ** (tone_powers[0] / 10) + 10 ** (tone_powers[1] / 10)) / 2)
        levels.append({"pin_dbm": float(level), "tone_dbm": tone, "imd3_dbc": max(product_powers) - tone})
    return levels


def imd3_at(levels, target):
    """IMD3 at the target output per tone, between the two levels around it; never extrapolated."""
    levels = sorted(levels, key=lambda level: level["pin_dbm"])
    tones = [level["tone_dbm"] for level in levels]
    if any(later <= earlier for earlier, later in zip(tones, tones[1:])):
        raise ModelError("the per-tone output does not rise with the drive")
    for low, high in zip(levels, levels[1:]):
        if low["tone_dbm"] <= target <= high["tone_dbm"]:
            fraction = (target - low["tone_dbm"]) / (high["tone_dbm"] - low["tone_dbm"])
            return {
                "imd3_dbc": low["imd3_dbc"] + fraction * (high["imd3_dbc"] - low["imd3_dbc"]),
                "pin_dbm": low["pin_dbm"] + fraction * (high["pin_dbm"] - low["pin_dbm"]),
            }
    raise ModelError(f"{target:g} dBm per tone lies outside the run's {tones[0]:.2f} to {tones[-1]:.2f} dBm")
