"""Prints the typical gain, output P1dB and PAE of both modes from the two sweep runs' figures."""

import re
import sys
from pathlib import Path

ROWS = (("gain_db", "Gain", "dB"), ("p1db_dbm", "Output P1dB", "dBm"))


def read_figures(path):
    text = Path(path).read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    if not figures:
        raise ValueError(f"{path} holds no figures")
    return figures


def table(hp, lp):
    lines = ["| Figure (tt, schematic) | HP | LP |", "|---|---|---|"]
    for name, label, unit in ROWS:
        lines.append(f"| {label}, {unit} | {hp[name]:.2f} | {lp[name]:.2f} |")
    lines.append(f"| PAE, % | {hp['pae_13dbm_pct']:.1f} at 13 dBm | {lp['pae_3dbm_pct']:.1f} at 3 dBm |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: typ_table.py HP_POST_LOG LP_POST_LOG")
    try:
        print(table(read_figures(sys.argv[1]), read_figures(sys.argv[2])))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"typ_table.py: {error}")


if __name__ == "__main__":
    main()
