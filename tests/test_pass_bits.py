import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pass_bits.py"
spec = importlib.util.spec_from_file_location("pass_bits", SCRIPT)
pass_bits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pass_bits)

HIGH, LOW, VDDL = 1.79, 0.002, 1.8


def levels(done, bits, vddl=VDDL):
    """A line of the levels file for PASS2..0 given as a string such as '011'."""
    return " ".join(f"{level:g}" for level in (done, *(HIGH if bit == "1" else LOW for bit in bits), vddl))


def count(*lines):
    return pass_bits.count_pass_bits("# DONE PASS2 PASS1 PASS0 VDDL, volts\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("bits, expected", [("111", 3), ("100", 1), ("001", 1), ("000", 0)])
def test_counts_set_bits(bits, expected):
    assert count(levels(HIGH, bits)) == expected


@pytest.mark.parametrize("bits", ["011", "110"])
def test_one_failed_state_misses_a_bar_of_three(bits):
    assert count(levels(HIGH, bits)) == 2


def test_done_low_counts_nothing():
    assert count(levels(LOW, "111")) == 0


def test_threshold_is_half_vddl():
    just_above, just_below = VDDL / 2 + 0.01, VDDL / 2 - 0.01
    line = f"{HIGH} {just_above} {just_below} {HIGH} {VDDL}"
    assert count(line) == 2
    line = f"{HIGH} {just_below} {just_above} {LOW} {VDDL}"
    assert count(line) == 1
    assert count(f"{just_above} {HIGH} {HIGH} {HIGH} {VDDL}") == 3
    assert count(f"{just_below} {HIGH} {HIGH} {HIGH} {VDDL}") == 0


def test_threshold_follows_vddl():
    assert count(f"{HIGH} 0.85 0.85 0.85 1.6") == 3
    assert count(f"{HIGH} 0.85 0.85 0.85 1.95") == 0


def test_worst_test_in_either_order():
    assert count(levels(HIGH, "111"), levels(HIGH, "011")) == 2
    assert count(levels(HIGH, "011"), levels(HIGH, "111")) == 2
    assert count(levels(HIGH, "111"), levels(LOW, "111")) == 0
    assert count(levels(LOW, "111"), levels(HIGH, "111")) == 0


@pytest.mark.parametrize("text", [
    "",
    "# DONE PASS2 PASS1 PASS0 VDDL, volts\n",
    f"{HIGH} {HIGH} {HIGH} {VDDL}\n",
    f"{HIGH} {HIGH} {HIGH} {HIGH} {VDDL} {HIGH}\n",
    f"{HIGH} {HIGH} x.y {HIGH} {VDDL}\n",
    f"{HIGH} {HIGH} nan {HIGH} {VDDL}\n",
    f"{HIGH} {HIGH} {HIGH} {HIGH} 0\n",
])
def test_garbled_or_missing_levels_fail(text):
    with pytest.raises(ValueError):
        pass_bits.count_pass_bits(text)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    (tmp_path / pass_bits.LEVELS_FILE).write_text(levels(HIGH, "101") + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "pass_bits = 2"


def test_script_fails_without_the_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert pass_bits.LEVELS_FILE in done.stderr
    assert "pass_bits =" not in done.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / pass_bits.LEVELS_FILE).write_text("DONE high, PASS 111\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "pass_bits =" not in done.stdout
