import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "model_gap.py"
HEADER = "row,where,value,unit,netlist\n"
RECORDS = ["hp_imd3,tt,-36.3,dBc,schematic", "lp_imd3,tt,-36.9,dBc,schematic",
           "hp_imd3_transistor,tt,-35.0,dBc,schematic", "lp_imd3_transistor,tt,-36.9,dBc,schematic"]


def run(tmp_path, records):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(records) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_difference_per_corner(tmp_path):
    result = run(tmp_path, RECORDS)
    assert result.returncode == 0
    assert "hp IMD3 at tt: model -36.30 dBc, transistors -35.00 dBc, model less transistors -1.30 dB" in result.stdout


@pytest.mark.parametrize("drop", [2, 0])
def test_missing_value_fails(tmp_path, drop):
    result = run(tmp_path, RECORDS[:drop] + RECORDS[drop + 1:])
    assert result.returncode == 1


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, ["hp_imd3,tt,abc,dBc,schematic"] + RECORDS[1:])
    assert result.returncode == 1
