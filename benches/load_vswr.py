"""Prints the largest load VSWR at which the peak device voltages stay within a limit."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

COLUMNS = ("vswr", "phase_deg", "load_re_ohm", "load_im_ohm", "pout_dbm", "vds_peak_v", "rf_vds_peak_v", "hp_vds_peak_v")
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
DEVICE_SETS = {"all": "vds_peak_v", "rf": "rf_vds_peak_v", "hp": "hp_vds_peak_v"}
REFERENCE_OHM = 50.0
LOAD_TOLERANCE = 1e-3


class VswrError(ValueError):
    pass


def read_loads(text):
    rows = []
    header_seen = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("#"):
            names = line.lstrip()[1:].split()
            if header_seen or tuple(names) != COLUMNS:
                raise VswrError(f"line {number} should be the one header, # {' '.join(COLUMNS)}")
            header_seen = True
            continue
        if not header_seen:
            raise VswrError(f"line {number} comes before the header")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise VswrError(f"line {number} is not a row of numbers: {line!r}") from None
        if len(values) != len(COLUMNS):
            raise VswrError(f"line {number} holds {len(values)} values for {len(COLUMNS)} columns")
        if not all(map(math.isfinite, values)):
            raise VswrError(f"line {number} holds a value that is not finite: {line!r}")
        rows.append(dict(zip(COLUMNS, values)))
    if not header_seen:
        raise VswrError("no header")
    return rows


def reflection(row):
    load = complex(row["load_re_ohm"], row["load_im_ohm"])
    return (load - REFERENCE_OHM) / (load + REFERENCE_OHM)


def group_loads(rows):
    """The matched row, then each VSWR's rows in phase order, with every load checked against its row."""
    for row in rows:
        asked = (row["vswr"] - 1) / (row["vswr"] + 1) * cmath.exp(1j * math.radians(row["phase_deg"]))
        if abs(reflection(row) - asked) > LOAD_TOLERANCE:
            raise VswrError(f"the load {row['load_re_ohm']:.3f}{row['load_im_ohm']:+.3f}j ohm is not VSWR "
                            f"{row['vswr']:g} at {row['phase_deg']:g} degrees")

    if not rows or rows[0]["vswr"] != 1:
        raise VswrError("the first row is not the matched load, VSWR 1")
    ladder = [(1.0, rows[:1])]
    rest = rows[1:]
    if not rest:
        raise VswrError("no mismatched load")
    if len(rest) % len(PHASES):
        raise VswrError(f"{len(rest)} mismatched rows, not a whole number of {len(PHASES)} phases")
    for first in range(0, len(rest), len(PHASES)):
        group = rest[first:first + len(PHASES)]
        vswr = group[0]["vswr"]
        if vswr <= ladder[-1][0] or any(row["vswr"] != vswr for row in group):
            raise VswrError(f"the rows from VSWR {vswr:g} do not hold one higher VSWR")
        if tuple(row["phase_deg"] for row in group) != PHASES:
            raise VswrError(f"VSWR {vswr:g} does not run the phases {' '.join(map(str, PHASES))} in order")
        ladder.append((vswr, group))
    return ladder


def largest_passing(ladder, column, max_vds):
    """The highest VSWR up to which every phase stays within max_vds, the limiting phase, and the interpolated VSWR."""
    worst = [(vswr, max(group, key=lambda row: row[column])) for vswr, group in ladder]
    if worst[0][1][column] > max_vds:
        raise VswrError(f"{column} is {worst[0][1][column]:.3f} V into the matched load, over {max_vds:g} V")
    passing = 0
    while passing + 1 < len(worst) and worst[passing + 1][1][column] <= max_vds:
        passing += 1

    # The limiting phase is the worst one at the first VSWR that fails, or at the top VSWR if none does.
    failing = worst[passing + 1] if passing + 1 < len(worst) else None
    limiting = (failing or worst[-1])[1]["phase_deg"]
    crossing = None
    if failing:
        (low, low_row), (high, high_row) = worst[passing], failing
        crossing = low + (max_vds - low_row[column]) * (high - low) / (high_row[column] - low_row[column])
    return worst[passing][0], limiting, crossing


def measure_loads(text, max_vds):
    ladder = group_loads(read_loads(text))
    figures = {"matched_pout_dbm": ladder[0][1][0]["pout_dbm"]}
    for name, column in DEVICE_SETS.items():
        vswr, phase, crossing = largest_passing(ladder, column, max_vds)
        figures[f"vswr_max_{name}"] = vswr
        if crossing is not None:
            figures[f"vswr_limit_{name}"] = crossing
        figures[f"worst_phase_{name}_deg"] = phase
    return figures


def fail(reason):
    print(f"load_vswr.py: {reason}", file=sys.stderr)
    sys.exit(1)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def main():
    parser = Parser(prog="load_vswr.py")
    parser.add_argument("--max-vds", type=float, required=True, metavar="VOLTS")
    parser.add_argument("loads")
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.loads
    try:
        figures = measure_loads(path.read_text(), arguments.max_vds)
    except OSError as error:
        fail(f"{path}: {error.strerror or error}")
    except ValueError as error:
        fail(f"{path}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
