"""Writes smooth stand-in tables for pa_model, and their parameters as plusargs for the logic bench.

Usage: python3 benches/logic_tables.py FOLDER
"""

import math
import sys
from pathlib import Path

# The logic bench needs a PA that compresses, not the transistors' own curves, so these Rapp
# tables are written into each run's folder and never committed: the bench checks the model
# against the same formula, which a stored copy could only let drift from it.

# Rapp AM-AM with a small AM-PM that grows as u / (1 + u), u the linear output over saturation
STAND_IN = {
    "hp": {"gain_db": 25.0, "psat_dbm": 18.0, "smoothness": 2.0, "phase_deg": -35.0, "am_pm_deg": 6.0},
    "lp": {"gain_db": 14.0, "psat_dbm": 6.0, "smoothness": 1.5, "phase_deg": 20.0, "am_pm_deg": -4.0},
}
OFF = {"gain_db": -60.0, "phase_deg": 90.0}

# Rows sit a quarter step off the whole dBm, so the bench's 1 dB sweep lands between rows
FIRST_DBM = -50.25
STEP_DB = 0.5
ROWS = 121


def gain_db(curve, pin_dbm):
    u = 10.0 ** ((pin_dbm + curve["gain_db"] - curve["psat_dbm"]) / 10.0)
    return curve["gain_db"] - 10.0 / curve["smoothness"] * math.log10(1.0 + u ** curve["smoothness"])


def phase_deg(curve, pin_dbm):
    u = 10.0 ** ((pin_dbm + curve["gain_db"] - curve["psat_dbm"]) / 10.0)
    return curve["phase_deg"] + curve["am_pm_deg"] * u / (1.0 + u)


def table(title, rows):
    lines = [f"# {title}", "# pin_dbm gain_db phase_deg"]
    lines += [f"{pin:.4f} {gain:.9f} {phase:.9f}" for pin, gain, phase in rows]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: logic_tables.py FOLDER")
    folder = Path(argv[1])
    if not folder.is_dir():
        sys.exit(f"logic_tables.py: no folder {folder}")

    levels = [FIRST_DBM + STEP_DB * k for k in range(ROWS)]
    for mode, curve in STAND_IN.items():
        rows = [(pin, gain_db(curve, pin), phase_deg(curve, pin)) for pin in levels]
        title = (f"pa_model stand-in, {mode}, Rapp {curve['gain_db']} dB to {curve['psat_dbm']} dBm, "
                 "written by benches/logic_tables.py")
        (folder / f"{mode}_table.txt").write_text(table(title, rows))
    off_rows = [(levels[0], OFF["gain_db"], OFF["phase_deg"]), (levels[-1], OFF["gain_db"], OFF["phase_deg"])]
    (folder / "off_table.txt").write_text(table("pa_model stand-in, off, flat, written by benches/logic_tables.py", off_rows))

    # Plusargs for the bench, one a line
    arguments = [f"+{mode}_{name}={value}" for mode, curve in STAND_IN.items() for name, value in curve.items()]
    arguments += [f"+off_{name}={value}" for name, value in OFF.items()]
    arguments.append(f"+table_top_dbm={levels[-1]}")
    (folder / "stand_in.args").write_text("\n".join(arguments) + "\n")


if __name__ == "__main__":
    main(sys.argv)
