"""Prints the model's IMD3 beside the transistors' at each corner of a sign-off run, as a difference."""

import csv
import sys
from pathlib import Path

PAIRS = {"hp": ("hp_imd3", "hp_imd3_transistor"), "lp": ("lp_imd3", "lp_imd3_transistor")}


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[record["row"], record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: a record is not row, where and value: {record}") from None
    return values


def gaps(values):
    corners = sorted({where for row, where in values if row == "hp_imd3"})
    if not corners:
        raise ValueError("no corner holds the model's hp_imd3")
    lines = []
    for corner in corners:
        for mode, (model_row, transistor_row) in PAIRS.items():
            try:
                model, transistor = values[model_row, corner], values[transistor_row, corner]
            except KeyError as missing:
                raise ValueError(f"{missing.args[0][0]} has no value at {corner}") from None
            lines.append(f"{mode} IMD3 at {corner}: model {model:.2f} dBc, transistors {transistor:.2f} dBc, "
                         f"model less transistors {model - transistor:+.2f} dB")
    return lines


def main():
    if len(sys.argv) != 2:
        print("usage: model_gap.py VALUES_CSV", file=sys.stderr)
        return 2
    try:
        lines = gaps(read_values(Path(sys.argv[1])))
    except (OSError, ValueError) as error:
        print(f"model_gap.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
