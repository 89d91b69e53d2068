import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "two_tone.py"
spec = importlib.util.spec_from_file_location("two_tone", SCRIPT)
two_tone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(two_tone)

START_S, STOP_S = 60e-9, 310e-9
GAIN = 10.0


def uneven_time(seed=3):
    # steps of 15 to 25 ps, like a transient held to 25 ps at most
    steps = np.random.default_rng(seed).uniform(15e-12, 25e-12, 20000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= STOP_S + 1e-9]


def cubic(time, drive, cube):
    """GAIN x + cube x^3 of two unit tones scaled by drive."""
    x = drive * (np.cos(2 * np.pi * 898e6 * time) + np.cos(2 * np.pi * 902e6 * time))
    return GAIN * x + cube * x**3


def cubic_answer(drive, cube):
    # Each tone comes out at GAIN A + 9/4 c A^3, each third-order product at 3/4 c A^3.
    tone = GAIN * drive + 2.25 * cube * drive**3
    product = 0.75 * abs(cube) * drive**3
    return {"tone_dbm": 10 * math.log10(tone**2 / 100 / 1e-3), "imd3_dbc": 20 * math.log10(product / abs(tone))}


def tones(time, low_product=0.0, high_product=0.0):
    signal = np.cos(2 * np.pi * 898e6 * time) + np.cos(2 * np.pi * 902e6 * time + 0.7)
    return signal + low_product * np.cos(2 * np.pi * 894e6 * time + 1.1) \
        + high_product * np.sin(2 * np.pi * 906e6 * time)


def windowed(time, voltage):
    return two_tone.window(time, voltage, START_S, STOP_S)


@pytest.mark.parametrize("cube", [-2.0, 2.0])
def test_cubic_nonlinearity_gives_its_known_imd3(cube):
    time = uneven_time()
    drive = 0.46
    found = two_tone.level_figures(*windowed(time, cubic(time, drive, cube)))
    expected = cubic_answer(drive, cube)

    # A compressive and an expansive cube differ by 1.66 dB here, a factor of 2 in amplitude by 6 dB.
    assert expected["imd3_dbc"] == pytest.approx(-29.10 if cube < 0 else -30.76, abs=0.01)
    assert found["tone_dbm"] == pytest.approx(expected["tone_dbm"], abs=0.01)
    assert found["imd3_dbc"] == pytest.approx(expected["imd3_dbc"], abs=0.01)


def test_a_later_level_is_read_over_its_own_window_alone():
    # The deck runs a mode's levels in one transient, so a later level's waveform holds the
    # earlier levels before its window.
    steps = np.random.default_rng(5).uniform(15e-12, 25e-12, 40000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 600e-9]
    voltage = np.where(time < 330e-9, cubic(time, 0.055, -75.0), cubic(time, 0.063, -75.0))
    found = two_tone.level_figures(*two_tone.window(time, voltage, 340e-9, 590e-9))
    expected = cubic_answer(0.063, -75.0)
    assert found["tone_dbm"] == pytest.approx(expected["tone_dbm"], abs=0.01)
    assert found["imd3_dbc"] == pytest.approx(expected["imd3_dbc"], abs=0.01)


def test_one_volt_tones_are_10_dbm_each():
    time = uneven_time()
    found = two_tone.level_figures(*windowed(time, tones(time, 0.01, 0.01)))
    assert found["tone_dbm"] == pytest.approx(10.0, abs=0.01)
    assert found["imd3_dbc"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.03, 0.01), (0.01, 0.03)])
def test_the_worse_product_counts_in_either_order(low, high):
    time = uneven_time()
    found = two_tone.level_figures(*windowed(time, tones(time, low, high)))
    assert found["imd3_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.01)


def second_harmonic_group(time):
    return 0.6 * np.cos(2 * np.pi * 1800e6 * time + 0.3) + 0.2 * np.cos(2 * np.pi * 1796e6 * time) \
        + 0.2 * np.cos(2 * np.pi * 1804e6 * time + 2) + 0.05 * np.cos(2 * np.pi * 4e6 * time) + 0.1


def correlated_dbm(time, voltage, frequency):
    product = voltage * np.exp(-2j * np.pi * frequency * time)
    peak = 2 * abs(np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(time))) / (time[-1] - time[0])
    return 10 * math.log10(peak**2 / 100 / 1e-3)


def test_even_order_components_do_not_leak_into_the_products():
    # The second-harmonic group sits half a cycle off the products over 250 ns, so plain
    # correlation misreads the 894 MHz product here; the fit does not.
    time = uneven_time()
    product = 0.025
    signal = tones(time) + product * np.cos(2 * np.pi * 894e6 * time) + second_harmonic_group(time)
    window = windowed(time, signal)
    found = two_tone.level_figures(*window)
    assert found["tone_dbm"] == pytest.approx(10.0, abs=0.001)
    assert found["imd3_dbc"] == pytest.approx(20 * math.log10(product), abs=0.005)
    assert abs(correlated_dbm(*window, 894e6) - 10 - found["imd3_dbc"]) > 0.05


def test_a_component_off_the_grid_fails():
    time = uneven_time()
    signal = tones(time, 0.01, 0.01) + 0.2 * np.cos(2 * np.pi * 1e9 * time)
    with pytest.raises(two_tone.TwoToneError, match="unexplained"):
        two_tone.level_figures(*windowed(time, signal))


def test_tones_far_apart_fail():
    time = uneven_time()
    voltage = np.cos(2 * np.pi * 898e6 * time) + 0.5 * np.cos(2 * np.pi * 902e6 * time)
    with pytest.raises(two_tone.TwoToneError, match="tones differ"):
        two_tone.level_figures(*windowed(time, voltage))


def point(pin, tone, imd3):
    return {"pin_dbm": pin, "tone_dbm": tone, "imd3_dbc": imd3}


@pytest.mark.parametrize("order", [1, -1])
def test_interpolation_between_the_levels_around_the_target(order):
    points = [point(-22, 2.0, -40.0), point(-19, 4.0, -34.0), point(-17, 6.0, -29.0)][::order]
    found = two_tone.at_target(points, 5.0)
    assert found["imd3_dbc"] == pytest.approx(-31.5)
    assert (found["bracket_low_dbm"], found["bracket_high_dbm"]) == (4.0, 6.0)
    assert found["tone_dbm"] == 5.0
    assert found["extrapolated_db"] == 0.0


@pytest.mark.parametrize("points, imd3, beyond", [
    ([point(-20, 4.0, -34.0), point(-19, 4.8, -32.0)], -31.5, 0.2),
    ([point(-17, 5.2, -30.0), point(-16, 6.2, -28.0)], -30.4, 0.2),
])
def test_small_extrapolation_by_the_measured_slope(points, imd3, beyond):
    found = two_tone.at_target(points, 5.0)
    assert found["imd3_dbc"] == pytest.approx(imd3)
    assert found["extrapolated_db"] == pytest.approx(beyond)


@pytest.mark.parametrize("points, reason", [
    ([point(-20, 3.0, -34.0), point(-19, 4.0, -32.0)], "1.00 dB outside"),
    ([point(-17, 6.0, -30.0), point(-16, 7.0, -28.0)], "1.00 dB outside"),
    ([point(-19, 4.0, -34.0)], "fewer than 2"),
    ([point(-19, 6.0, -34.0), point(-17, 4.0, -30.0)], "does not rise"),
])
def test_target_outside_or_too_few_levels_fails(points, reason):
    with pytest.raises(two_tone.TwoToneError, match=reason):
        two_tone.at_target(points, 5.0)


def write_waveform(path, time, voltage):
    lines = [" time                v(rfout)           "]
    lines += [f" {t:.10e}  {v:.10e} " for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")


# levels per mode: (pin_dbm, drive, cube)
LEVELS = {"hp": [(-18.0, 0.055, -75.0), (-17.0, 0.063, -75.0)], "lp": [(-20.0, 0.0165, 700.0), (-19.0, 0.0185, 700.0)]}


def write_run(folder, levels=LEVELS):
    time = uneven_time()
    lines = ["# mode pin_dbm from_s to_s waveform"]
    for mode, steps in levels.items():
        for number, (pin, drive, cube) in enumerate(steps, 1):
            name = f"two_tone_{mode}_{number}.dat"
            write_waveform(folder / name, time, cubic(time, drive, cube))
            lines.append(f"{mode} {pin} 60e-9 310e-9 {name}")
    (folder / "two_tone.txt").write_text("\n".join(lines) + "\n")


def expected_at(target, steps):
    low, high = (cubic_answer(drive, cube) for _, drive, cube in steps)
    fraction = (target - low["tone_dbm"]) / (high["tone_dbm"] - low["tone_dbm"])
    return low["imd3_dbc"] + fraction * (high["imd3_dbc"] - low["imd3_dbc"])


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=Path(__file__).parent,
                            env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_command_line_on_written_runs(tmp_path):
    write_run(tmp_path)
    for mode, target in (("hp", 5.0), ("lp", -5.0)):
        low, high = (cubic_answer(drive, cube)["tone_dbm"] for _, drive, cube in LEVELS[mode])
        assert low < target < high

    result, figures = run(tmp_path, "two_tone.txt")
    assert result.returncode == 0, result.stderr
    assert list(figures) == [f"{mode}_{name}" for mode in ("hp", "lp") for name in
                             ("imd3_dbc", "tone_dbm", "bracket_low_dbm", "bracket_high_dbm", "extrapolated_db")]
    assert figures["hp_imd3_dbc"] == pytest.approx(expected_at(5.0, LEVELS["hp"]), abs=0.02)
    assert figures["lp_imd3_dbc"] == pytest.approx(expected_at(-5.0, LEVELS["lp"]), abs=0.02)
    assert figures["hp_tone_dbm"] == 5.0 and figures["lp_tone_dbm"] == -5.0


def garble(folder, name, old, new):
    path = folder / name
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "two_tone.txt").unlink(),
    lambda folder: (folder / "two_tone_lp_2.dat").unlink(),
    lambda folder: (folder / "two_tone_hp_1.dat").write_text(""),
    lambda folder: garble(folder, "two_tone_hp_2.dat", "e-11", "e-1l"),
    lambda folder: garble(folder, "two_tone.txt", "60e-9", "10e-9"),
    lambda folder: garble(folder, "two_tone.txt", "lp -19.0", "mp -19.0"),
    lambda folder: garble(folder, "two_tone.txt", "lp -19.0 ", "lp -19.0"),
    lambda folder: (folder / "two_tone_hp_1.dat").write_text(
        "\n".join((folder / "two_tone_hp_1.dat").read_text().splitlines()[:9000]) + "\n"),
    lambda folder: (folder / "two_tone.txt").write_text(
        "\n".join(line for line in (folder / "two_tone.txt").read_text().splitlines() if "lp" not in line) + "\n"),
])
def test_missing_or_garbled_input_fails_quietly(tmp_path, damage):
    write_run(tmp_path)
    damage(tmp_path)
    result, _ = run(tmp_path, "two_tone.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
