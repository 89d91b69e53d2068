import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "sweep.py"
spec = importlib.util.spec_from_file_location("sweep", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

HEADER = "# pin_dbm pout_dbm pdc_w"
GAIN_DB, PSAT_DBM, SMOOTHNESS = 20.0, 18.0, 2
FINE_PINS = np.arange(-30, 10.001, 0.25)


def rapp_pout(pin_dbm, gain_db=GAIN_DB, psat_dbm=PSAT_DBM, smoothness=SMOOTHNESS):
    linear = 10 ** ((np.asarray(pin_dbm) + gain_db) / 10)
    saturated = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturated) ** smoothness) ** (1 / smoothness))


def rapp_p1db(psat_dbm=PSAT_DBM, smoothness=SMOOTHNESS):
    # Pout / (G Pin) = (1 + x^p)^(-1/p) with x = G Pin / Psat; setting it to -1 dB gives x.
    x = (10 ** (0.1 * smoothness) - 1) ** (1 / smoothness)
    return psat_dbm + 10 * math.log10(x) - 1


def sweep_text(pins, pouts, pdc=0.1, header=HEADER, extra=()):
    lines = [header] if header else []
    for index, (pin, pout) in enumerate(zip(pins, pouts)):
        lines.append(" ".join(f"{value:.6g}" for value in (pin, pout, pdc, *(column[index] for column in extra))))
    return "\n".join(lines) + "\n"


def rapp_text(psat_dbm=PSAT_DBM, **keywords):
    return sweep_text(FINE_PINS, rapp_pout(FINE_PINS, psat_dbm=psat_dbm), **keywords)


def run(*arguments, folder, env_folder=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if env_folder:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_rapp_gain_and_p1db():
    figures = sweep.measure_sweep(rapp_text())
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(rapp_p1db(), abs=0.05)
    assert figures["pin_p1db_dbm"] == pytest.approx(rapp_p1db() - (GAIN_DB - 1), abs=0.05)


def test_twice_the_saturated_power_moves_p1db_3db():
    low = sweep.measure_sweep(rapp_text())["p1db_dbm"]
    high = sweep.measure_sweep(rapp_text(psat_dbm=PSAT_DBM + 10 * math.log10(2)))["p1db_dbm"]
    assert high - low == pytest.approx(3.01, abs=0.05)
    assert abs(high - rapp_p1db()) > 2.9


def test_gain_expansion_before_compression():
    pins = [-20, -15, -10, -5, 0, 2, 4, 6]
    gains = [20.0, 20.0, 20.3, 20.6, 20.4, 19.5, 18.8, 18.0]
    figures = sweep.measure_sweep(sweep_text(pins, [pin + gain for pin, gain in zip(pins, gains)]))

    # 19 dB lies 5/7 of the way from 19.5 dB (pout 21.5) to 18.8 dB (pout 22.8).
    assert figures["gain_db"] == pytest.approx(20.0)
    assert figures["p1db_dbm"] == pytest.approx(21.5 + 5 / 7 * 1.3, abs=1e-3)
    assert figures["pin_p1db_dbm"] == pytest.approx(2 + 5 / 7 * 2, abs=1e-3)


def test_extra_column_at_p1db():
    swing = 0.1 * rapp_pout(FINE_PINS) + 0.5
    text = sweep_text(FINE_PINS, rapp_pout(FINE_PINS), header=HEADER + " drain_swing_v", extra=[swing])
    figures = sweep.measure_sweep(text)
    assert figures["drain_swing_v_p1db"] == pytest.approx(0.1 * figures["p1db_dbm"] + 0.5, abs=1e-4)


def test_unnamed_extra_values_are_ignored():
    text = sweep_text(FINE_PINS, rapp_pout(FINE_PINS), extra=[np.full(FINE_PINS.size, 9.0)])
    assert list(sweep.measure_sweep(text)) == ["gain_db", "p1db_dbm", "pin_p1db_dbm"]


def test_pae_at_a_row_and_between_rows():
    pins = [-20, -10, -8, -7, -6, 0, 3, 5]
    gains = [20, 20, 20, 20, 20, 19.5, 18.5, 17.5]
    text = sweep_text(pins, [pin + gain for pin, gain in zip(pins, gains)], pdc=0.1)

    # 13 dBm out from -7 dBm in on 100 mW: (19.953 - 0.200) mW / 100 mW.
    at_row = sweep.measure_sweep(text, pae_at=13)["pae_13dbm_pct"]
    assert at_row == pytest.approx(19.7531, abs=0.01)

    # 12.5 dBm lies halfway between the rows at 12 and 13 dBm out.
    halfway = (100 * (10**1.2 - 10**-0.8) * 1e-3 / 0.1 + 19.7531) / 2
    assert sweep.measure_sweep(text, pae_at=12.5)["pae_12p5dbm_pct"] == pytest.approx(halfway, abs=0.01)


def test_pae_outside_the_swept_output_fails():
    with pytest.raises(sweep.SweepError, match="outside"):
        sweep.measure_sweep(rapp_text(), pae_at=30)
    with pytest.raises(sweep.SweepError, match="outside"):
        sweep.measure_sweep(rapp_text(), pae_at=-20)


def test_no_compression_fails():
    pins = np.arange(-20, 0.001, 1)
    with pytest.raises(sweep.SweepError, match="never falls"):
        sweep.measure_sweep(sweep_text(pins, pins + GAIN_DB))


def test_sweep_starting_in_compression_fails():
    pins = np.arange(4, 10.001, 0.5)
    with pytest.raises(sweep.SweepError, match="linear region"):
        sweep.measure_sweep(sweep_text(pins, rapp_pout(pins)))


@pytest.mark.parametrize("rows, reason", [
    ("", "0 rows"),
    ("-20 0 0.1\n-10 10 0.1\n0 19 0.1\n", "3 rows"),
    ("-20 0 0.1\n-10 10 0.1\n0 1O 0.1\n5 20 0.1\n", "not a row of numbers"),
    ("-20 0 0.1\n-10 10 0.1\n0 nan 0.1\n5 20 0.1\n", "not finite"),
    ("-20 0 0.1\n-10 10 0.1\n0 19\n5 20 0.1\n", "holds 2 values"),
    ("-20 0 0.1\n-5 15 0.1\n-10 10 0.1\n5 20 0.1\n", "does not ascend"),
    ("-20 0 0.1\n-10 10 0\n0 19 0.1\n5 20 0.1\n", "not positive"),
])
def test_bad_rows_fail(rows, reason):
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.measure_sweep(HEADER + "\n" + rows, pae_at=5)


def test_missing_named_column_fails():
    with pytest.raises(sweep.SweepError, match="holds 3 values"):
        sweep.measure_sweep(rapp_text(header=HEADER + " drain_swing_v"))


def test_columns_named_in_another_order_fail():
    with pytest.raises(sweep.SweepError, match="names the columns"):
        sweep.measure_sweep(rapp_text(header="# pout_dbm pin_dbm pdc_w"))


def test_command_line_in_the_run_folder(tmp_path):
    (tmp_path / "sweep.txt").write_text(rapp_text())
    result, figures = run("--pae-at", "13", "sweep.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "p1db_dbm", "pin_p1db_dbm", "pae_13dbm_pct"]
    assert figures["p1db_dbm"] == pytest.approx(rapp_p1db(), abs=0.05)


def test_command_line_without_run_folder_reads_the_current_folder(tmp_path):
    (tmp_path / "sweep.txt").write_text(rapp_text())
    result, figures = run("sweep.txt", folder=tmp_path, env_folder=False)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_delta_in_both_orders(tmp_path):
    (tmp_path / "low.txt").write_text(rapp_text())
    (tmp_path / "high.txt").write_text(rapp_text(psat_dbm=PSAT_DBM + 0.5))
    _, forward = run("--delta", "low.txt", "high.txt", folder=tmp_path)
    _, backward = run("--delta", "high.txt", "low.txt", folder=tmp_path)
    assert forward["p1db_delta_db"] == pytest.approx(0.5, abs=0.02)
    assert backward["p1db_delta_db"] == forward["p1db_delta_db"]
    assert forward["p1db_with_dbm"] == backward["p1db_without_dbm"]
    assert forward["p1db_without_dbm"] - forward["p1db_with_dbm"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("arguments", [
    ["--pae-at", "13", "absent.txt"],
    ["--pae-at", "30", "sweep.txt"],
    ["--pae-at", "13", "flat.txt"],
    ["--delta", "sweep.txt", "absent.txt"],
    ["--delta", "flat.txt", "sweep.txt"],
    ["--pae-at", "thirteen", "sweep.txt"],
    [],
])
def test_command_line_failures_exit_1_quietly(tmp_path, arguments):
    (tmp_path / "sweep.txt").write_text(rapp_text())
    pins = np.arange(-20, 0.001, 1)
    (tmp_path / "flat.txt").write_text(sweep_text(pins, pins + GAIN_DB))
    result, _ = run(*arguments, folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_stress_columns_named_as_they_are_with_a_prefix(tmp_path):
    # peak voltage rising linearly with input power: 1 V at -30 dBm, 0.05 V more per dB
    peaks = [1 + 0.05 * (pin + 30) for pin in FINE_PINS]
    (tmp_path / "stress.txt").write_text(rapp_text(header=HEADER + " vds_peak_v", extra=(peaks,)))
    result, figures = run("--at-p1db", "--prefix", "lp_", "stress.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    pin_p1db = rapp_p1db() - (GAIN_DB - 1)
    assert figures["lp_vds_peak_v"] == pytest.approx(1 + 0.05 * (pin_p1db + 30), abs=0.005)
    assert figures["lp_p1db_dbm"] == pytest.approx(rapp_p1db(), abs=0.05)
    assert "vds_peak_v_p1db" not in figures and "lp_vds_peak_v_p1db" not in figures


EXPANDING_PINS = [-20, -15, -10, -5, 0, 2, 4, 6]
EXPANDING_GAINS = [20.0, 20.0, 20.3, 20.6, 20.4, 19.5, 18.8, 18.0]


def expanding_text(**keywords):
    pouts = [pin + gain for pin, gain in zip(EXPANDING_PINS, EXPANDING_GAINS)]
    return sweep_text(EXPANDING_PINS, pouts, **keywords)


def test_gain_deviation_signed_for_expansion_and_compression():
    figures = sweep.measure_sweep(expanding_text(), gain_deviation_at=[5, 13, 22])

    # 13 dBm lies 2.7/5.3 of the way from 10.3 dBm (20.3 dB) to 15.6 dBm (20.6 dB), and 22 dBm
    # 0.5/1.3 of the way from 21.5 dBm (19.5 dB) to 22.8 dBm (18.8 dB).
    assert figures["gain_dev_5dbm_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_dev_13dbm_db"] == pytest.approx(0.3 + 2.7 / 5.3 * 0.3, abs=1e-6)
    assert figures["gain_dev_22dbm_db"] == pytest.approx(-0.5 - 0.5 / 1.3 * 0.7, abs=1e-6)


def test_gain_deviation_beyond_the_sweep_fails():
    with pytest.raises(sweep.SweepError, match="gain deviation at 30 dBm"):
        sweep.measure_sweep(expanding_text(), gain_deviation_at=[5, 30])


def linear_in_pout(pouts, offset, slope):
    return [offset + slope * pout for pout in pouts]


def test_harmonics_at_an_output_and_the_swing_at_p1db():
    pouts = rapp_pout(FINE_PINS)
    text = sweep_text(FINE_PINS, pouts, header=HEADER + " drain_swing_v h2_dbc h3_dbc",
                      extra=[linear_in_pout(pouts, 0.5, 0.1), linear_in_pout(pouts, -30, 1),
                             linear_in_pout(pouts, -50, 2)])
    figures = sweep.measure_sweep(text, harmonics_at=13)
    assert figures["h2_dbc"] == pytest.approx(-17, abs=1e-4)
    assert figures["h3_dbc"] == pytest.approx(-24, abs=1e-4)
    assert figures["drain_swing_v_p1db"] == pytest.approx(0.1 * figures["p1db_dbm"] + 0.5, abs=1e-4)
    assert "h2_dbc_p1db" not in figures and "h3_dbc_p1db" not in figures


def test_harmonics_beyond_the_sweep_or_missing_fail():
    pouts = rapp_pout(FINE_PINS)
    text = sweep_text(FINE_PINS, pouts, header=HEADER + " h2_dbc", extra=[linear_in_pout(pouts, -30, 1)])
    with pytest.raises(sweep.SweepError, match="harmonics at 25 dBm"):
        sweep.measure_sweep(text, harmonics_at=25)
    with pytest.raises(sweep.SweepError, match="no harmonic column"):
        sweep.measure_sweep(rapp_text(header=HEADER + " drain_swing_v", extra=[pouts]), harmonics_at=13)


@pytest.mark.parametrize("floor", [14.0, 17.0])
def test_stress_at_the_larger_of_p1db_and_the_floor(floor):
    # The Rapp sweep's P1dB is 15.83 dBm, so a floor of 14 dBm keeps P1dB and 17 dBm replaces it.
    pouts = rapp_pout(FINE_PINS)
    text = sweep_text(FINE_PINS, pouts, header=HEADER + " vds_peak_v drain_swing_v",
                      extra=[linear_in_pout(pouts, 1, 0.05), linear_in_pout(pouts, 0.5, 0.1)])
    figures = sweep.measure_sweep(text, at_least=floor)
    expected = max(rapp_p1db(), floor)
    assert (rapp_p1db() > floor) == (floor == 14.0)
    assert figures["stress_pout_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["vds_peak_v"] == pytest.approx(1 + 0.05 * figures["stress_pout_dbm"], abs=1e-4)
    assert figures["drain_swing_v"] == pytest.approx(0.5 + 0.1 * figures["stress_pout_dbm"], abs=1e-4)
    if floor < rapp_p1db():
        assert figures["stress_pin_dbm"] == figures["pin_p1db_dbm"]
    else:
        assert figures["stress_pin_dbm"] > figures["pin_p1db_dbm"] + 0.5
    assert "vds_peak_v_p1db" not in figures


def test_stress_floor_beyond_the_sweep_fails():
    pouts = rapp_pout(FINE_PINS)
    text = sweep_text(FINE_PINS, pouts, header=HEADER + " vds_peak_v", extra=[pouts])
    with pytest.raises(sweep.SweepError, match="stress at 19 dBm"):
        sweep.measure_sweep(text, at_least=19)


def test_stress_floor_on_the_command_line(tmp_path):
    pouts = rapp_pout(FINE_PINS)
    (tmp_path / "stress.txt").write_text(sweep_text(FINE_PINS, pouts, header=HEADER + " vds_peak_v rf_vds_peak_v",
                                                    extra=[linear_in_pout(pouts, 1, 0.05),
                                                           linear_in_pout(pouts, 0, 0.1)]))
    result, figures = run("--at-least", "17", "stress.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["stress_pout_dbm"] == pytest.approx(17)
    assert figures["vds_peak_v"] == pytest.approx(1.85, abs=1e-4)
    assert figures["rf_vds_peak_v"] == pytest.approx(1.7, abs=1e-4)

    for arguments in (["--at-least", "19", "stress.txt"], ["--at-least", "14", "--at-p1db", "stress.txt"]):
        result, _ = run(*arguments, folder=tmp_path)
        assert result.returncode == 1
        assert result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1


def test_sweep_figures_on_the_command_line(tmp_path):
    pouts = [pin + gain for pin, gain in zip(EXPANDING_PINS, EXPANDING_GAINS)]
    (tmp_path / "sweep.txt").write_text(sweep_text(EXPANDING_PINS, pouts, header=HEADER + " h2_dbc h3_dbc",
                                                   extra=[linear_in_pout(pouts, -30, 1),
                                                          linear_in_pout(pouts, -50, 2)]))
    result, figures = run("--pae-at", "13", "--gain-deviation-at", "5", "--gain-deviation-at", "22",
                          "--harmonics-at", "13", "sweep.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "p1db_dbm", "pin_p1db_dbm", "pae_13dbm_pct", "gain_dev_5dbm_db",
                             "gain_dev_22dbm_db", "h2_dbc", "h3_dbc"]
    assert figures["gain_dev_22dbm_db"] == pytest.approx(-0.7692, abs=1e-4)
    assert figures["h3_dbc"] == pytest.approx(-24, abs=1e-4)
