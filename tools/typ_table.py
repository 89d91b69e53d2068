"""Prints the typical gain, output P1dB and PAE of both modes, and every row that the runs missed.

Takes the two sweep runs' figures (their post.log) and the output of each `signoff sim` run. A
missed row is named, not failed on; a run that gave no verdict for a row, or no rows at all, fails."""

import re
import sys
from pathlib import Path

ROWS = (("gain_db", "Gain", "dB"), ("p1db_dbm", "Output P1dB", "dBm"))
ROW_LINE = re.compile(r"^row (\w+), (met|missed|not measured)\b.*$", re.M)


def read_figures(path):
    text = Path(path).read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    if not figures:
        raise ValueError(f"{path} holds no figures")
    return figures


def missed_rows(path):
    """The lines of the rows that a run missed; a run with no verdict on some row fails."""
    text = Path(path).read_text()
    verdicts = ROW_LINE.findall(text)
    if not verdicts:
        raise ValueError(f"{path} holds no row verdicts, so its run did not complete")
    unmeasured = [name for name, verdict in verdicts if verdict == "not measured"]
    if unmeasured:
        raise ValueError(f"{path}: no figure for {', '.join(unmeasured)}")
    return [match.group(0) for match in ROW_LINE.finditer(text) if match.group(2) == "missed"]


def table(hp, lp):
    lines = ["| Figure (tt) | HP | LP |", "|---|---|---|"]
    for name, label, unit in ROWS:
        lines.append(f"| {label}, {unit} | {hp[name]:.2f} | {lp[name]:.2f} |")
    lines.append(f"| PAE, % | {hp['pae_13dbm_pct']:.1f} at 13 dBm | {lp['pae_3dbm_pct']:.1f} at 3 dBm |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: typ_table.py HP_POST_LOG LP_POST_LOG HP_SIM_LOG LP_SIM_LOG")
    try:
        text = table(read_figures(sys.argv[1]), read_figures(sys.argv[2]))
        missed = missed_rows(sys.argv[3]) + missed_rows(sys.argv[4])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"typ_table.py: {error}")
    print(text)
    print()
    if missed:
        print("Rows missed at tt (see signoff/pending):")
        print("\n".join(missed))
    else:
        print("No row missed at tt.")


if __name__ == "__main__":
    main()
