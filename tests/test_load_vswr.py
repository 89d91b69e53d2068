import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "load_vswr.py"
spec = importlib.util.spec_from_file_location("load_vswr", SCRIPT)
load_vswr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_vswr)

HEADER = "# " + " ".join(load_vswr.COLUMNS)
VSWRS = (1.5, 2, 2.5, 3, 4)


def load_impedance(vswr, phase_deg):
    gamma = (vswr - 1) / (vswr + 1) * cmath.exp(1j * math.radians(phase_deg))
    return 50 * (1 + gamma) / (1 - gamma)


def peak(vswr, phase_deg):
    # a made-up stress that grows with VSWR and peaks at 0 degrees
    return 1.8 + 0.4 * (vswr - 1) * (1 + math.cos(math.radians(phase_deg))) / 2


def row(vswr, phase_deg, vds=None, rf=None, hp=None, load=None):
    load = load_impedance(vswr, phase_deg) if load is None else load
    hp = peak(vswr, phase_deg) if hp is None else hp
    rf = hp if rf is None else rf
    vds = max(rf, 1.95) if vds is None else vds
    return f"{vswr:g} {phase_deg:g} {load.real:.6f} {load.imag:.6f} 14.0 {vds:.5f} {rf:.5f} {hp:.5f}"


def loads_text(vswrs=VSWRS, stress=peak, header=HEADER):
    lines = [header, row(1, 0, hp=stress(1, 0))]
    lines += [row(vswr, phase, hp=stress(vswr, phase)) for vswr in vswrs for phase in load_vswr.PHASES]
    return "\n".join(lines) + "\n"


def run(*arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_largest_passing_vswr_and_limiting_phase():
    # 0 degrees reaches 1.8 + 0.4 (VSWR - 1): 2.0 V at 1.5, 2.2 V at 2 and 2.4 V at 2.5
    figures = load_vswr.measure_loads(loads_text(), 2.2)
    assert figures["vswr_max_hp"] == 2
    assert figures["vswr_limit_hp"] == pytest.approx(2.0)
    assert figures["worst_phase_hp_deg"] == 0
    assert figures["matched_pout_dbm"] == 14.0


def test_interpolated_limit_between_steps():
    figures = load_vswr.measure_loads(loads_text(), 2.15)
    assert figures["vswr_max_rf"] == 1.5
    assert figures["vswr_limit_rf"] == pytest.approx(1.875)


def test_all_devices_include_the_vddl_bound():
    ladder = load_vswr.group_loads(load_vswr.read_loads(loads_text()))
    assert load_vswr.largest_passing(ladder, "hp_vds_peak_v", 1.9)[0] == 1
    with pytest.raises(load_vswr.VswrError, match="vds_peak_v is 1.950 V into the matched load"):
        load_vswr.measure_loads(loads_text(), 1.9)


def test_every_vswr_passing_gives_no_limit_and_the_top_phase():
    figures = load_vswr.measure_loads(loads_text(stress=lambda vswr, phase: 1.8 + 0.01 * phase / 45), 2.2)
    assert figures["vswr_max_hp"] == 4
    assert "vswr_limit_hp" not in figures
    assert figures["worst_phase_hp_deg"] == 315


def test_a_dip_above_a_failing_vswr_does_not_count():
    def stress(vswr, phase):
        return 2.3 if vswr == 2 else 1.9

    figures = load_vswr.measure_loads(loads_text(stress=stress), 2.2)
    assert figures["vswr_max_rf"] == 1.5


def test_missing_phase_fails():
    lines = loads_text().splitlines()
    del lines[5]
    with pytest.raises(load_vswr.VswrError, match="phases"):
        load_vswr.measure_loads("\n".join(lines), 2.2)


def test_wrong_load_fails():
    lines = loads_text().splitlines()
    lines[3] = row(1.5, 45, load=load_impedance(1.5, 90))
    with pytest.raises(load_vswr.VswrError, match="is not VSWR 1.5 at 45"):
        load_vswr.measure_loads("\n".join(lines), 2.2)


def test_matched_row_first():
    lines = loads_text().splitlines()
    del lines[1]
    with pytest.raises(load_vswr.VswrError, match="matched load"):
        load_vswr.measure_loads("\n".join(lines), 2.2)


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("1 0 50 0 14 1.95 1.8 1.8\n", "before the header"),
    (HEADER.replace("pout_dbm", "pout") + "\n", "one header"),
    (HEADER + "\n1 0 50 0 14 nan 1.8 1.8\n", "not finite"),
    (HEADER + "\n1 0 50 0 14 1.95 1.8\n", "7 values"),
    (HEADER + "\n1 0 50 0 14 failed 1.8 1.8\n", "not a row of numbers"),
])
def test_unreadable_rows_fail(text, message):
    with pytest.raises(load_vswr.VswrError, match=message):
        load_vswr.read_loads(text)


def test_no_mismatched_load_fails():
    with pytest.raises(load_vswr.VswrError, match="no mismatched load"):
        load_vswr.measure_loads(HEADER + "\n" + row(1, 0) + "\n", 2.2)


def test_script_prints_figures(tmp_path):
    (tmp_path / "load_vswr.txt").write_text(loads_text())
    result, figures = run("--max-vds", "2.2", "load_vswr.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vswr_max_all"] == 2
    assert figures["worst_phase_rf_deg"] == 0


@pytest.mark.parametrize("arguments, message", [
    (["--max-vds", "2.2", "absent.txt"], "absent.txt"),
    (["load_vswr.txt"], "--max-vds"),
])
def test_script_fails_loudly(tmp_path, arguments, message):
    (tmp_path / "load_vswr.txt").write_text(loads_text())
    result, figures = run(*arguments, folder=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures
