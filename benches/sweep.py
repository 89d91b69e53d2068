"""Prints gain, output P1dB and PAE from the power sweep that a bench wrote."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

COLUMNS = ("pin_dbm", "pout_dbm", "pdc_w")
LINEAR_TOLERANCE_DB = 0.2
FEWEST_ROWS = 4


class SweepError(ValueError):
    pass


def read_sweep(text):
    names = list(COLUMNS)
    rows = []
    first_comment = True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("#"):
            words = line.lstrip()[1:].split()
            if first_comment and set(words) & set(COLUMNS):
                if tuple(words[:3]) != COLUMNS or len(set(words)) < len(words):
                    named = " ".join(words)
                    raise SweepError(f"line {number} names the columns {named}, not {' '.join(COLUMNS)} first")
                names = words
            first_comment = False
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"line {number} is not a row of numbers: {line!r}") from None
        if len(values) < len(names):
            raise SweepError(f"line {number} holds {len(values)} values for the columns {' '.join(names)}")
        if not all(map(math.isfinite, values)):
            raise SweepError(f"line {number} holds a value that is not finite: {line!r}")
        rows.append(values[: len(names)])

    if len(rows) < FEWEST_ROWS:
        raise SweepError(f"{len(rows)} rows, fewer than {FEWEST_ROWS}")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    pin = columns["pin_dbm"]
    if any(later <= earlier for earlier, later in zip(pin, pin[1:])):
        raise SweepError("pin_dbm does not ascend")
    return columns


def interpolate(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def upward_crossing(values, level):
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if low <= level <= high and high > low:
            return index, (level - low) / (high - low)
    return None


def compression(columns):
    pin, pout = columns["pin_dbm"], columns["pout_dbm"]
    gain = [out - source for source, out in zip(pin, pout)]
    if abs(gain[1] - gain[0]) > LINEAR_TOLERANCE_DB:
        raise SweepError(f"the sweep does not start in the linear region: the first two gains are "
                         f"{gain[0]:.3f} and {gain[1]:.3f} dB")

    # Gain expansion in class AB lifts the gain above its small-signal value first, so only a
    # downward crossing of the 1 dB line counts.
    target = gain[0] - 1
    for index in range(len(gain) - 1):
        if gain[index] > target >= gain[index + 1]:
            fraction = (gain[index] - target) / (gain[index] - gain[index + 1])
            return gain[0], index, fraction
    raise SweepError(f"the gain never falls 1 dB below {gain[0]:.3f} dB")


def power_added_efficiency(columns, pout_dbm):
    pin, pout, pdc = columns["pin_dbm"], columns["pout_dbm"], columns["pdc_w"]
    if any(power <= 0 for power in pdc):
        raise SweepError("pdc_w is not positive on every row")
    pae = [100 * (10 ** (out / 10) - 10 ** (source / 10)) * 1e-3 / dc for source, out, dc in zip(pin, pout, pdc)]
    crossing = upward_crossing(pout, pout_dbm)
    if crossing is None:
        raise SweepError(f"{pout_dbm:g} dBm lies outside the swept output, {min(pout):.3f} to {max(pout):.3f} dBm")
    return interpolate(pae, *crossing)


def output_label(pout_dbm):
    return f"{pout_dbm:g}".replace("-", "m").replace(".", "p")


def at_output(columns, pout_dbm, what):
    crossing = upward_crossing(columns["pout_dbm"], pout_dbm)
    if crossing is None:
        pout = columns["pout_dbm"]
        raise SweepError(f"{what} at {pout_dbm:g} dBm: it lies outside the swept output, "
                         f"{min(pout):.3f} to {max(pout):.3f} dBm")
    return crossing


def is_harmonic(name):
    return re.fullmatch(r"h\d+_dbc", name) is not None


def measure_sweep(text, pae_at=None, suffix="_p1db", gain_deviation_at=(), harmonics_at=None, at_least=None):
    columns = read_sweep(text)
    gain, index, fraction = compression(columns)
    p1db = interpolate(columns["pout_dbm"], index, fraction)
    figures = {
        "gain_db": gain,
        "p1db_dbm": p1db,
        "pin_p1db_dbm": interpolate(columns["pin_dbm"], index, fraction),
    }
    if pae_at is not None:
        figures[f"pae_{output_label(pae_at)}dbm_pct"] = power_added_efficiency(columns, pae_at)

    gains = [out - source for source, out in zip(columns["pin_dbm"], columns["pout_dbm"])]
    for pout_dbm in gain_deviation_at:
        crossing = at_output(columns, pout_dbm, "gain deviation")
        figures[f"gain_dev_{output_label(pout_dbm)}dbm_db"] = interpolate(gains, *crossing) - gain

    extra = list(columns)[len(COLUMNS):]
    if harmonics_at is not None:
        harmonics = [name for name in extra if is_harmonic(name)]
        if not harmonics:
            raise SweepError("no harmonic column (h2_dbc, h3_dbc, ...) to take at the output")
        crossing = at_output(columns, harmonics_at, "harmonics")
        for name in harmonics:
            figures[name] = interpolate(columns[name], *crossing)
        extra = [name for name in extra if name not in harmonics]

    # The stress figures come at the larger of P1dB and a floor, so that a corner whose gain
    # sags early is still stressed at the output the row names.
    if at_least is not None:
        if p1db >= at_least:
            stress_pout, crossing = p1db, (index, fraction)
        else:
            stress_pout, crossing = at_least, at_output(columns, at_least, "stress")
        figures["stress_pout_dbm"] = stress_pout
        figures["stress_pin_dbm"] = interpolate(columns["pin_dbm"], *crossing)
        index, fraction = crossing
        suffix = ""

    for name in extra:
        figures[f"{name}{suffix}"] = interpolate(columns[name], index, fraction)
    return figures


def delta_figures(with_branch, without_branch):
    return {
        "p1db_with_dbm": with_branch,
        "p1db_without_dbm": without_branch,
        "p1db_delta_db": abs(with_branch - without_branch),
    }


def fail(reason):
    print(f"sweep.py: {reason}", file=sys.stderr)
    sys.exit(1)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def measure_file(name, **options):
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        return measure_sweep(path.read_text(), **options)
    except OSError as error:
        fail(f"{path}: {error.strerror or error}")
    except ValueError as error:
        fail(f"{path}: {error}")


def main():
    parser = Parser(prog="sweep.py")
    parser.add_argument("--pae-at", type=float, metavar="DBM")
    parser.add_argument("--gain-deviation-at", type=float, action="append", default=[], metavar="DBM",
                        help="gain less the small-signal gain at this output, repeatable")
    parser.add_argument("--harmonics-at", type=float, metavar="DBM",
                        help="take the h2_dbc, h3_dbc, ... columns at this output")
    parser.add_argument("--delta", nargs=2, metavar=("WITH", "WITHOUT"))
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--at-p1db", action="store_true", help="name the extra columns as they are")
    where.add_argument("--at-least", type=float, metavar="DBM",
                       help="take the extra columns at the larger of P1dB and this output, named as they are")
    parser.add_argument("--prefix", default="", help="put this before every figure's name")
    parser.add_argument("sweep", nargs="?")
    arguments = parser.parse_args()
    if (arguments.delta is None) == (arguments.sweep is None):
        fail("give either one sweep file or --delta WITH WITHOUT")

    if arguments.delta:
        with_branch, without_branch = (measure_file(name)["p1db_dbm"] for name in arguments.delta)
        figures = delta_figures(with_branch, without_branch)
    else:
        figures = measure_file(arguments.sweep, pae_at=arguments.pae_at,
                               suffix="" if arguments.at_p1db else "_p1db",
                               gain_deviation_at=arguments.gain_deviation_at,
                               harmonics_at=arguments.harmonics_at, at_least=arguments.at_least)

    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value:.4f}")


if __name__ == "__main__":
    main()
