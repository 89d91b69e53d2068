import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

LEVELS = np.array([-45.0, -40.0, -25.0, -23.0, -21.0])


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))


def corners(plan):
    """Times of the envelope source's corners after the first step starts."""
    numbers = re.findall(r"(\S+) \{open_amplitude", model.envelope_source(plan))
    return [float(number) for number in numbers]


def windows(lines):
    found = [re.search(r"from=(\S+) to=(\S+)", line) for line in lines if line.startswith("meas tran out_i")]
    return [(float(match.group(1)), float(match.group(2))) for match in found]


@pytest.mark.parametrize("mode, kind", list(model.RUNS))
def test_every_window_lies_on_its_own_step(mode, kind):
    plan = model.step_plan(mode, kind, LEVELS)
    times = corners(plan)
    tops = list(zip(times[::2], times[1::2]))
    found = windows(model.measure_lines(mode, kind, plan))
    assert len(found) == len(tops) == len(LEVELS)
    for (top, end), (start, stop), (_, _, _, settle) in zip(tops, found, plan):
        assert start - (top - model.RAMP_S) == pytest.approx(settle)
        assert stop - start == pytest.approx(model.CYCLES / model.CARRIER_HZ)
        assert stop <= end


@pytest.mark.parametrize("mode, kind", list(model.RUNS))
def test_steps_start_on_whole_carrier_cycles(mode, kind):
    # a ramp at another carrier phase moves the step's reading
    for _, start, length, _ in model.step_plan(mode, kind, LEVELS):
        for time in (start, start + length):
            assert time * model.CARRIER_HZ == pytest.approx(round(time * model.CARRIER_HZ), abs=1e-6)


@pytest.mark.parametrize("mode, kind", list(model.RUNS))
def test_idle_window_before_the_first_step(mode, kind):
    plan = model.step_plan(mode, kind, LEVELS)
    idle = [line for line in model.measure_lines(mode, kind, plan) if line.startswith("meas tran idle_")]
    if kind == "fine":
        assert idle == []
        return
    assert len(idle) == 3
    for line in idle:
        assert float(re.search(r"to=(\S+)", line).group(1)) <= plan[0][1]


@pytest.mark.parametrize("mode, kind", list(model.RUNS))
def test_deck_drives_its_own_steps_alone(signoff_env, mode, kind):
    # the corners of every source in a deck are breakpoints of its run
    text = model.deck(mode, kind, LEVELS, ROOT)
    assert len(re.findall(r"\bpwl\(", text)) == 1
    assert f".param hp_mode={model.MODES[mode][0]} lp_mode={model.MODES[mode][1]} " in text


@pytest.mark.parametrize("mode, kind", list(model.RUNS))
def test_deck_options(signoff_env, mode, kind):
    text = model.deck(mode, kind, LEVELS, ROOT)
    options = [line for line in text.splitlines() if line.startswith(".option")]
    assert len(options) == 1
    assert options[0].split()[1] == "klu"
    assert ("bypass=1" in options[0]) == (mode != "off")
    assert text.index(".option") < text.index(".control")
