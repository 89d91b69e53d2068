import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# Three fingers of one device (the middle one drawn the other way round), one finger of a second
# device on another gate, a resistor, a capacitor and a wiring capacitor.
NETLIST = """* cell, extracted by Magic
.subckt cell D G S B G2
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.7 ps=5.3 w=2 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.8 pd=6.1 as=0.3 ps=2.3 w=2 l=0.15
X3 D G2 S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=1 l=0.15
X4 D S B sky130_fd_pr__res_high_po_0p35 l=19
X5 D S sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 D S 1.5e-15
.ends cell
"""


def merged(text):
    lines, transistors, name = merge_fingers.parse(text)
    return name, lines, {g["name"]: g for g in merge_fingers.merge(transistors)}


def test_fingers_join_with_areas_on_their_own_side():
    name, _, groups = merged(NETLIST)
    assert name == "cell"
    assert set(groups) == {"X0", "X3"}
    one = groups["X0"]
    assert one["nets"] == ["D", "G", "S", "B"]
    assert (one["nf"], one["w"], one["l"]) == (3, 6.0, 0.15)
    assert one["ad"] == pytest.approx(0.6 + 0.7 + 0.8)
    assert one["as"] == pytest.approx(0.3 + 0.3 + 0.3)
    assert one["pd"] == pytest.approx(4.6 + 5.3 + 6.1)
    assert one["ps"] == pytest.approx(2.3 + 2.3 + 2.3)
    assert (groups["X3"]["nf"], groups["X3"]["w"]) == (1, 1.0)


def test_orientation_follows_the_first_finger_in_either_order():
    flipped = NETLIST.replace("X0 D G S B", "X9 S G D B").replace("ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2", "ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2", 1)
    one = next(g for g in merge_fingers.merge(merge_fingers.parse(flipped)[1]) if g["nf"] == 3)
    assert one["nets"][0] == "S"
    assert one["as"] == pytest.approx(0.6 + 0.7 + 0.8)
    assert one["ad"] == pytest.approx(0.9)


def test_other_elements_are_kept_and_transistors_written_once():
    _, lines, groups = merged(NETLIST)
    text = merge_fingers.write(lines, list(groups.values()))
    assert "fingers merged" in text.splitlines()[0]
    assert "Cw0 D S 1.5e-15" in text and "X4 D S B sky130_fd_pr__res_high_po_0p35 l=19" in text and "X5 D S" in text
    assert text.count("nfet_01v8") == 2
    assert "X0 D G S B sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=2.1 as=0.9" in text
    assert text.rstrip().endswith(".ends cell")


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.parse(NETLIST.replace("w=2 l=0.15\nX1", "w=two l=0.15\nX1"))
    with pytest.raises(ValueError):
        merge_fingers.parse(NETLIST.replace("Cw0 D S 1.5e-15", "Lw0 D S 1n"))
    with pytest.raises(ValueError):
        merge_fingers.parse(NETLIST.replace(".ends cell\n", ""))
    with pytest.raises(OSError):
        merge_fingers.parse((tmp_path / "absent.spice").read_text())
