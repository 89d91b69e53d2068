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


def steps(mode):
    """(start, end) of every level's flat top in the envelope source."""
    numbers = re.findall(r"(\S+) \{open_amplitude", model.envelope_source(mode, LEVELS))
    times = [float(number) for number in numbers]
    return list(zip(times[::2], times[1::2]))


def windows(mode):
    lines = model.measure_lines(mode, "coarse", LEVELS)
    found = [re.search(r"from=(\S+) to=(\S+)", line) for line in lines if line.startswith("meas tran out_i")]
    return [(float(match.group(1)), float(match.group(2))) for match in found]


def tran_stop(mode):
    line = next(line for line in model.measure_lines(mode, "coarse", LEVELS) if line.startswith("tran "))
    return float(line.split()[2])


@pytest.mark.parametrize("mode", ["hp", "lp", "off"])
def test_every_window_lies_on_its_own_step(mode):
    for (top, end), (start, stop) in zip(steps(mode), windows(mode)):
        assert start - (top - RAMP_S) == pytest.approx(model.SETTLE_S[mode])
        assert stop - start == pytest.approx(model.CYCLES / model.CARRIER_HZ)
        assert stop < end
    assert len(windows(mode)) == len(LEVELS)


@pytest.mark.parametrize("mode, length", [("hp", 40e-9), ("lp", 30e-9), ("off", 40e-9)])
def test_step_lengths(mode, length):
    tops = steps(mode)
    assert tops[0][0] == pytest.approx(model.FIRST_STEP_S + RAMP_S)
    for top, end in tops:
        assert end - top + RAMP_S == pytest.approx(length)
    assert tran_stop(mode) == pytest.approx(tops[-1][1])

