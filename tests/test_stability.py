import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "stability.py"
spec = importlib.util.spec_from_file_location("stability", SCRIPT)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

BENCH_FREQUENCIES = np.linspace(0.1e9, 3e9, 30)


def write_s2p(path, s11, s21, s12, s22, frequencies=BENCH_FREQUENCIES):
    """Writes the layout of ngspice's wrs2p: Hz, real and imaginary parts, S11 S21 S12 S22."""
    columns = [np.broadcast_to(np.asarray(value, dtype=complex), frequencies.shape) for value in (s11, s21, s12, s22)]
    lines = ["!2-port S-parameter file", "!Title: test two-port", "# Hz S RI R 50",
             "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12"
             "          ReS22          ImS22"]
    for index, frequency in enumerate(frequencies):
        values = [frequency] + [part for column in columns for part in (column[index].real, column[index].imag)]
        lines.append(" " + "   ".join(f"{value:e}" for value in values) + "  ")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(path):
    return stability.stability_figures(stability.read_network(path))


def test_matched_6db_attenuator(tmp_path):
    figures = figures_of(write_s2p(tmp_path / "pad.s2p", 0, 0.5, 0.5, 0))
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-4)


def test_lossless_reciprocal_two_port_has_k_of_one(tmp_path):
    turn = np.exp(-2j * np.pi * BENCH_FREQUENCIES * 0.2e-9)
    figures = figures_of(write_s2p(tmp_path / "lossless.s2p", 0.6 * turn, 0.8j * turn, 0.8j * turn, 0.6 * turn))
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(1.0, abs=1e-4)


def test_unilateral_amplifier_reports_a_large_finite_k(tmp_path):
    figures = figures_of(write_s2p(tmp_path / "unilateral.s2p", 0.3, 4.0, 0, 0.4))
    assert figures["k_min"] == stability.UNILATERAL_K
    assert figures["delta_max"] == pytest.approx(0.12, abs=1e-4)


def test_potentially_unstable_amplifier(tmp_path):
    # delta = 0.25 - 0.3 = -0.05; K = (1 - 0.25 - 0.25 + 0.0025) / (2 * 0.3) = 0.8375
    figures = figures_of(write_s2p(tmp_path / "amplifier.s2p", 0.5, 3.0, 0.1, 0.5))
    assert figures["k_min"] == pytest.approx(0.8375, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.05, abs=1e-4)


def test_agrees_with_scikit_rf(tmp_path):
    rng = np.random.default_rng(7)
    s = [0.8 * rng.random(30) * np.exp(2j * np.pi * rng.random(30)) for _ in range(4)]
    path = write_s2p(tmp_path / "random.s2p", *s)
    network = skrf.Network(str(path))
    k, _ = stability.rollett(network.s)
    assert np.allclose(k, network.stability, rtol=1e-9)
    assert figures_of(path)["k_min"] == pytest.approx(network.stability.min(), rel=1e-9)


@pytest.mark.parametrize("rising, worst_ghz", [(True, 3.0), (False, 0.1)])
def test_worst_point_at_either_end(tmp_path, rising, worst_ghz):
    # A matched pad of through gain a has K = (1 + a^4) / (2 a^2) and delta = a^2.
    through = np.linspace(0.3, 0.9, 30) if rising else np.linspace(0.9, 0.3, 30)
    figures = figures_of(write_s2p(tmp_path / "pad.s2p", 0, through, through, 0))
    assert figures["k_min"] == pytest.approx((1 + 0.9**4) / (2 * 0.9**2), abs=1e-4)
    assert figures["k_min_ghz"] == pytest.approx(worst_ghz)
    assert figures["delta_max"] == pytest.approx(0.81, abs=1e-4)


def test_points_outside_the_band_are_left_out(tmp_path):
    frequencies = np.concatenate([[0.05e9], BENCH_FREQUENCIES, [4e9]])
    through = np.where((frequencies < 0.1e9) | (frequencies > 3e9), 0.95, 0.5)
    figures = figures_of(write_s2p(tmp_path / "wide.s2p", 0, through, through, 0, frequencies=frequencies))
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-4)


@pytest.mark.parametrize("frequencies, reason", [
    (np.linspace(0.1e9, 2e9, 30), "does not cover"),
    (np.linspace(0.2e9, 3e9, 30), "does not cover"),
    (np.linspace(0.1e9, 3e9, 9), "fewer than 10"),
])
def test_short_bands_fail(tmp_path, frequencies, reason):
    path = write_s2p(tmp_path / "short.s2p", 0, 0.5, 0.5, 0, frequencies=frequencies)
    with pytest.raises(stability.StabilityError, match=reason):
        figures_of(path)


def test_s11_at_900_mhz_on_the_bench_grid(tmp_path):
    # The bench's 59 points from 0.1 to 3 GHz step 50 MHz, so 900 MHz is the 17th point. Its
    # neighbours differ, so that a point off by one shows.
    frequencies = np.linspace(0.1e9, 3e9, 59)
    assert np.isclose(frequencies, 0.9e9, rtol=0, atol=1).sum() == 1
    s11 = np.where(np.isclose(frequencies, 0.9e9, rtol=0, atol=1), 0.5, np.where(frequencies < 0.9e9, 0.1, 0.9))
    figures = figures_of(write_s2p(tmp_path / "grid.s2p", s11 * np.exp(0.4j), 3.0, 0.01, 0.2, frequencies=frequencies))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)


def test_s11_between_points_is_interpolated(tmp_path):
    # |S11| = f / 3 GHz reads 0.3 at 900 MHz, halfway between points at 0.85 and 0.95 GHz.
    frequencies = np.linspace(0.05e9, 3.05e9, 31)
    assert not np.any(np.isclose(frequencies, 0.9e9, rtol=0, atol=1))
    turn = np.exp(-2j * np.pi * frequencies * 0.1e-9)
    figures = figures_of(write_s2p(tmp_path / "slope.s2p", frequencies / 3e9 * turn, 3.0, 0.01, 0.2,
                                   frequencies=frequencies))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_s11_band_takes_the_worse_edge(tmp_path, rising):
    # |S11| runs linearly from 0.1 to 0.9 over the sweep, so the band's worst is at 950 MHz when it
    # rises and at 850 MHz when it falls, and 900 MHz lies between the two.
    frequencies = np.linspace(0.1e9, 3e9, 59)
    slope = (frequencies - 0.1e9) / 2.9e9
    magnitude = 0.1 + 0.8 * (slope if rising else 1 - slope)
    figures = figures_of(write_s2p(tmp_path / "band.s2p", magnitude, 3.0, 0.01, 0.2, frequencies=frequencies))
    edge = 0.1 + 0.8 * ((0.95e9 - 0.1e9) / 2.9e9 if rising else 1 - (0.85e9 - 0.1e9) / 2.9e9)
    assert figures["s11_band_db"] == pytest.approx(20 * np.log10(edge), abs=1e-4)
    assert figures["s11_band_db"] > figures["s11_db"]


def test_s11_band_between_points_reads_both_edges(tmp_path):
    # A sweep on a 100 MHz grid has no point inside 850 to 950 MHz but 900 MHz; a dip there must
    # not hide the edges, read between the points.
    frequencies = np.linspace(0.1e9, 3e9, 30)
    magnitude = np.where(np.isclose(frequencies, 0.9e9, rtol=0, atol=1), 0.05, 0.6)
    figures = figures_of(write_s2p(tmp_path / "dip.s2p", magnitude, 3.0, 0.01, 0.2, frequencies=frequencies))
    assert figures["s11_band_db"] == pytest.approx(20 * np.log10(0.6 - 0.55 * 0.5), abs=1e-4)


def test_nan_fails(tmp_path):
    through = np.full(30, 0.5, dtype=complex)
    through[12] = np.nan
    with pytest.raises(stability.StabilityError, match="not finite"):
        figures_of(write_s2p(tmp_path / "nan.s2p", 0, through, 0.5, 0))


def run(tmp_path, *names):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT), *names], cwd=Path(__file__).parent, env=environment,
                          capture_output=True, text=True)


def test_command_line_names_follow_the_file_order(tmp_path):
    write_s2p(tmp_path / "pad.s2p", 0, 0.5, 0.5, 0)
    write_s2p(tmp_path / "amplifier.s2p", 0.5, 3.0, 0.1, 0.5)
    forward, backward = run(tmp_path, "pad.s2p", "amplifier.s2p"), run(tmp_path, "amplifier.s2p", "pad.s2p")
    assert forward.returncode == 0 and backward.returncode == 0, forward.stderr + backward.stderr
    assert forward.stdout.splitlines() == [
        "hp_k_min = 2.1250", "hp_k_min_ghz = 0.1000", "hp_delta_max = 0.2500", "hp_s11_db = -200.0000",
        "hp_s11_band_db = -200.0000", "lp_k_min = 0.8375", "lp_k_min_ghz = 0.1000", "lp_delta_max = 0.0500",
        "lp_s11_db = -6.0206", "lp_s11_band_db = -6.0206"]
    assert backward.stdout.splitlines()[0] == "hp_k_min = 0.8375"
    assert backward.stdout.splitlines()[3] == "hp_s11_db = -6.0206"
    assert backward.stdout.splitlines()[5] == "lp_k_min = 2.1250"


@pytest.mark.parametrize("second", ["absent.s2p", "truncated.s2p", "cut.s2p", "empty.s2p", "garbled.s2p", None])
def test_command_line_failures_exit_1_quietly(tmp_path, second):
    pad = write_s2p(tmp_path / "pad.s2p", 0, 0.5, 0.5, 0)
    text = pad.read_text()
    (tmp_path / "truncated.s2p").write_text(text[: len(text) // 2])
    (tmp_path / "cut.s2p").write_text("\n".join(text.splitlines()[:20]) + "\n")
    (tmp_path / "empty.s2p").write_text("")
    (tmp_path / "garbled.s2p").write_text(text.replace("5.000000e-01", "O.5", 1))
    result = run(tmp_path, "pad.s2p", *([second] if second else []))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
