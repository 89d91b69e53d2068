import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

LEVELS = np.array([-45.0, -40.0, -25.0, -23.0, -21.0])
RAMP_S = 1e-9


def corners(mode, levels=LEVELS):
    """Times of the envelope source's corners after the first step starts."""
    numbers = re.findall(r"(\S+) \{open_amplitude", model.envelope_source(mode, levels))
    return [float(number) for number in numbers]


def windows(mode):
    lines = model.measure_lines(mode, "coarse", LEVELS)
    found = [re.search(r"from=(\S+) to=(\S+)", line) for line in lines if line.startswith("meas tran out_i")]
    return [(float(match.group(1)), float(match.group(2))) for match in found]


@pytest.mark.parametrize("mode", ["hp", "lp", "off"])
def test_every_window_lies_on_its_own_step(mode):
    times = corners(mode)
    tops = list(zip(times[::2], times[1::2]))
    assert len(windows(mode)) == len(tops) == len(LEVELS)
    for (top, end), (start, stop) in zip(tops, windows(mode)):
        assert start - (top - RAMP_S) == pytest.approx(model.SETTLE_S)
        assert stop - start == pytest.approx(model.CYCLES / model.CARRIER_HZ)
        assert stop < end


def test_modes_share_their_breakpoints():
    # every source's corners are breakpoints of every run, so a second grid would add time points
    longest = np.arange(-45.0, 0.0, 1.0)
    hp = corners("hp", longest)
    for mode in ("lp", "off"):
        shorter = corners(mode, longest[:10])
        assert shorter == pytest.approx(hp[:len(shorter)])


def test_deck_uses_klu(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    text = model.deck("coarse", [("hp", "coarse", LEVELS), ("lp", "coarse", LEVELS)], ROOT)
    options = [line for line in text.splitlines() if line.startswith(".option")]
    assert options == [".option klu"]
    assert text.index(".option klu") < text.index(".control")
