import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_measure as measure  # noqa: E402

BAR_DB = 0.5
RAPP_GAIN_DB, RAPP_PSAT_DBM, RAPP_SMOOTHNESS = 25.0, 18.0, 2.0
TABLE_DBM = np.concatenate(([-45.0, -40.0], np.arange(-35.0, 0.1, 2.0)))
FINE_STEP_DB = 0.25
TONES_HZ = (-2e6, 2e6)


def rapp_pout(pin_dbm, psat_dbm=RAPP_PSAT_DBM):
    linear = 10 ** ((np.asarray(pin_dbm) + RAPP_GAIN_DB) / 10)
    saturation = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** RAPP_SMOOTHNESS) ** (1 / RAPP_SMOOTHNESS))


def write_table(path, pin_dbm, gain_db, phase_deg=None):
    phase_deg = np.zeros_like(pin_dbm) if phase_deg is None else phase_deg
    rows = "\n".join(f"{p:.4f} {g:.6f} {f:.6f}" for p, g, f in zip(pin_dbm, gain_db, phase_deg))
    path.write_text("# pin_dbm gain_db phase_deg\n" + rows + "\n")


def write_tables(folder, hp_pin, hp_gain, hp_phase=None):
    write_table(folder / "hp_table.txt", hp_pin, hp_gain, hp_phase)
    write_table(folder / "lp_table.txt", TABLE_DBM, rapp_pout(TABLE_DBM) - TABLE_DBM - 11.0)
    write_table(folder / "off_table.txt", np.array([-20.0, -8.0]), np.array([-60.0, -60.0]))


@pytest.fixture(scope="session")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), str(ROOT / "model/pa_model.sv"),
                    str(ROOT / "benches/model_tb.sv")], check=True)
    return folder / "model.vvp"


def run_model(compiled, folder, output, **arguments):
    shutil.copy(compiled, folder / "model.vvp")
    model.model_run(folder, "hp", output, **arguments)
    return (folder / output).read_text()


def model_p1db(compiled, folder):
    text = run_model(compiled, folder, "sweep.txt", run="sweep", from_dbm=-45, to_dbm=0, step_dbm=0.05)
    found = measure.model_sweep(text)
    return measure.p1db(found["pin_dbm"], found["pout_dbm"])["p1db_dbm"]


def transistor_p1db():
    """The fine sweep of a Rapp stage, 0.25 dB steps within 2 dB of its coarse P1dB."""
    coarse = measure.p1db(TABLE_DBM, rapp_pout(TABLE_DBM))
    pins = coarse["pin_p1db_dbm"] + np.arange(-2, 2.001, FINE_STEP_DB)
    sweep = {"pin_dbm": pins, "pout_dbm": rapp_pout(pins)}
    return measure.fine_p1db(sweep, coarse["gain_db"])["p1db_dbm"]


def two_tone(compiled, folder, output, tone_a, tone_b, start_dbm=-30.0):
    return run_model(compiled, folder, output, run="two_tone", from_dbm=start_dbm, to_dbm=start_dbm + 6,
                     step_dbm=0.5, tone_a_hz=tone_a, tone_b_hz=tone_b, period_s=500e-9, samples=256)


# P1dB against the transistors

def test_model_matches_its_own_stage(compiled, tmp_path):
    write_tables(tmp_path, TABLE_DBM, rapp_pout(TABLE_DBM) - TABLE_DBM)
    error = measure.p1db_error(model_p1db(compiled, tmp_path), transistor_p1db())
    assert error < 0.1


@pytest.mark.parametrize("shift_db", [2.0, -2.0])
def test_model_two_db_off_fails_the_bar(compiled, tmp_path, shift_db):
    write_tables(tmp_path, TABLE_DBM, rapp_pout(TABLE_DBM, RAPP_PSAT_DBM + shift_db) - TABLE_DBM)
    error = measure.p1db_error(model_p1db(compiled, tmp_path), transistor_p1db())
    assert error == pytest.approx(2.0, abs=0.1)
    assert not error <= BAR_DB


@pytest.mark.parametrize("start_dbm, reason", [(0.0, "past the 1 dB crossing"), (-30.0, "before the gain falls")])
def test_fine_sweep_must_bracket_p1db(start_dbm, reason):
    pins = np.arange(start_dbm, start_dbm + 4.001, FINE_STEP_DB)
    with pytest.raises(measure.ModelError, match=reason):
        measure.fine_p1db({"pin_dbm": pins, "pout_dbm": rapp_pout(pins)}, RAPP_GAIN_DB)


def test_phase_change_folds():
    assert measure.phase_change(179.0, -179.0) == pytest.approx(-2.0)
    assert measure.phase_change(-175.0, 175.0) == pytest.approx(10.0)


# IMD3

def cubic_table(small_gain, cube):
    """Envelope of a x - cube x^3 through a band-pass: b = a (small_gain - 3/4 cube |a|^2)."""
    pins = np.arange(-60.0, 0.01, 0.5)
    drive = 10 ** (pins / 10)
    return pins, 20 * np.log10(small_gain - 0.75 * cube * drive)


def cubic_imd3(small_gain, cube, tone_dbm):
    """Two tones of amplitude A: each tone comes out at small_gain A - 9/4 cube A^3, each product
    at 3/4 cube A^3."""
    amplitude = 10 ** (tone_dbm / 20)
    tone = small_gain * amplitude - 2.25 * cube * amplitude**3
    return 20 * math.log10(0.75 * cube * amplitude**3 / tone)


def test_known_cubic_imd3(compiled, tmp_path):
    small_gain, cube = 10.0, 2.0
    pins, gains = cubic_table(small_gain, cube)
    write_tables(tmp_path, pins, gains)
    levels = measure.two_tone_levels(two_tone(compiled, tmp_path, "two.txt", *TONES_HZ, start_dbm=-24.0))
    for level in levels:
        assert level["imd3_dbc"] == pytest.approx(cubic_imd3(small_gain, cube, level["pin_dbm"]), abs=0.15)
    assert min(level["imd3_dbc"] for level in levels) < -30


def test_swapped_tone_order(compiled, tmp_path):
    write_tables(tmp_path, TABLE_DBM, rapp_pout(TABLE_DBM) - TABLE_DBM, np.linspace(0, 8, len(TABLE_DBM)))
    forward = measure.two_tone_levels(two_tone(compiled, tmp_path, "forward.txt", *TONES_HZ, start_dbm=-24.0))
    backward = measure.two_tone_levels(two_tone(compiled, tmp_path, "backward.txt", *reversed(TONES_HZ),
                                                start_dbm=-24.0))
    for one, other in zip(forward, backward):
        assert one["imd3_dbc"] == pytest.approx(other["imd3_dbc"], abs=1e-6)
        assert one["tone_dbm"] == pytest.approx(other["tone_dbm"], abs=1e-6)
    at_five = measure.imd3_at(forward, 5.0)["imd3_dbc"]
    assert at_five == pytest.approx(measure.imd3_at(backward, 5.0)["imd3_dbc"], abs=1e-6)


def test_target_outside_the_run_fails():
    levels = [{"pin_dbm": -30.0, "tone_dbm": -5.0, "imd3_dbc": -50.0},
              {"pin_dbm": -29.0, "tone_dbm": -4.0, "imd3_dbc": -48.0}]
    with pytest.raises(measure.ModelError, match="outside"):
        measure.imd3_at(levels, 5.0)


# Tables that can't be read

def test_missing_table_fails(compiled, tmp_path):
    write_tables(tmp_path, TABLE_DBM, rapp_pout(TABLE_DBM) - TABLE_DBM)
    (tmp_path / "lp_table.txt").unlink()
    with pytest.raises(model.BenchError, match="cannot open the table lp_table.txt"):
        run_model(compiled, tmp_path, "sweep.txt", run="sweep", from_dbm=-45, to_dbm=0, step_dbm=1)


@pytest.mark.parametrize("garbled", ["-20 -60 abc\n", "-20 -60\n", "-8 -60 0\n-20 -60 0\n"])
def test_garbled_table_fails(compiled, tmp_path, garbled):
    write_tables(tmp_path, TABLE_DBM, rapp_pout(TABLE_DBM) - TABLE_DBM)
    (tmp_path / "off_table.txt").write_text("# pin_dbm gain_db phase_deg\n" + garbled)
    with pytest.raises(model.BenchError, match="pa_model"):
        run_model(compiled, tmp_path, "sweep.txt", run="sweep", from_dbm=-45, to_dbm=0, step_dbm=1)


@pytest.mark.parametrize("text", [
    "-45 0.1 0.0 0.01 0.001 0.002 0.0001\n",
    "# pin_dbm out_i_v out_q_v pdc_w vdd_a vddm_a\n-45 0.1 0.0 0.01 0.001 0.002\n",
    "# pin_dbm out_i_v out_q_v pdc_w vdd_a vddm_a vddl_a\n-45 0.1 nan 0.01 0.001 0.002 0.0001\n",
    "# pin_dbm out_i_v out_q_v pdc_w vdd_a vddm_a vddl_a\n-45 0.1 0.0 0.01 0.001 0.002 x\n",
    "# pin_dbm out_i_v out_q_v pdc_w vdd_a vddm_a vddl_a\n-40 0.1 0 1 1 1 1\n-45 0.1 0 1 1 1 1\n",
])
def test_garbled_transistor_sweep_fails(text):
    with pytest.raises(measure.ModelError):
        measure.transistor_sweep(text)


def test_transistor_phase_against_the_source():
    # B cos(wt + 30 deg) reads I = B/2 cos 30, Q = -B/2 sin 30; the sine source sits at -90 degrees
    peak = 1.0
    text = ("# pin_dbm out_i_v out_q_v pdc_w vdd_a vddm_a vddl_a\n"
            f"-45 {peak / 2 * math.cos(math.radians(30))} {-peak / 2 * math.sin(math.radians(30))} 1 1 1 1\n")
    sweep = measure.transistor_sweep(text)
    assert sweep["phase_deg"][0] == pytest.approx(120.0)
    assert sweep["pout_dbm"][0] == pytest.approx(10 * math.log10(peak**2 / 100 / 1e-3))
