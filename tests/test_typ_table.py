import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "typ_table.py"
spec = importlib.util.spec_from_file_location("typ_table", SCRIPT)
typ_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(typ_table)


def write(path, text):
    path.write_text(text)
    return path


def test_table_keeps_each_mode_in_its_column(tmp_path):
    hp = write(tmp_path / "hp.log", "gain_db = 24.5\np1db_dbm = 17.25\npae_13dbm_pct = 32.9\n")
    lp = write(tmp_path / "lp.log", "gain_db = 10.75\np1db_dbm = 4.5\npae_3dbm_pct = 24.5\n")
    lines = typ_table.table(typ_table.read_figures(hp), typ_table.read_figures(lp)).splitlines()
    assert lines[2] == "| Gain, dB | 24.50 | 10.75 |"
    assert lines[3] == "| Output P1dB, dBm | 17.25 | 4.50 |"
    assert lines[4] == "| PAE, % | 32.9 at 13 dBm | 24.5 at 3 dBm |"


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(OSError):
        typ_table.read_figures(tmp_path / "absent.log")
    with pytest.raises(ValueError):
        typ_table.read_figures(write(tmp_path / "empty.log", "no figures here\n"))


def test_missing_figure_fails(tmp_path):
    hp = typ_table.read_figures(write(tmp_path / "hp.log", "gain_db = 24.5\np1db_dbm = 17.25\n"))
    lp = typ_table.read_figures(write(tmp_path / "lp.log", "gain_db = 10.75\np1db_dbm = 4.5\npae_3dbm_pct = 24.5\n"))
    with pytest.raises(KeyError):
        typ_table.table(hp, lp)


def test_missed_rows_are_named_and_met_rows_are_not(tmp_path):
    log = write(tmp_path / "sim.log", "hp_sweep tt: gain_db=24.2\n"
                "row hp_p1db, met on the schematic: 17.19 dBm (at least 14) at tt\n"
                "row hp_h2, missed on the schematic: -9.77 dBc (at most -30) at tt\n"
                "row hp_h3, met on the schematic: -36.5 dBc (at most -35) at tt\n")
    assert typ_table.missed_rows(log) == ["row hp_h2, missed on the schematic: -9.77 dBc (at most -30) at tt"]


def test_run_without_verdicts_or_with_an_unmeasured_row_fails(tmp_path):
    with pytest.raises(ValueError):
        typ_table.missed_rows(write(tmp_path / "crashed.log", "hp_sweep tt: ngspice: Error: unknown subckt\n"))
    with pytest.raises(ValueError):
        typ_table.missed_rows(write(tmp_path / "unmeasured.log",
                                    "row hp_p1db, met on the schematic: 17.19 dBm (at least 14) at tt\n"
                                    "row hp_pae, not measured: 1 of 1 runs gave no value: at tt\n"))
    with pytest.raises(OSError):
        typ_table.missed_rows(tmp_path / "absent.log")
