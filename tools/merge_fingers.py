"""Merges the finger-by-finger transistors of a Magic extraction into one device each, with nf set."""

import re
import sys
from pathlib import Path

KEYS = ("w", "ad", "as", "pd", "ps")


def parse(text):
    """Returns (lines kept as they are, transistors as (name, nets, model, values), the subcircuit's name)."""
    lines, transistors, name = [], [], None
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
        elif words[0].lower() == ".subckt":
            if name or len(words) < 2:
                raise ValueError(f"line {number}: a second or empty .subckt")
            name = words[1]
            lines.append(line)
        elif words[0].lower() == ".ends" or words[0][0] in "CcRr" and len(words) == 4:
            lines.append(line)
        elif words[0][0] in "Xx" and re.search("fet", line):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            bare = [word for word in words[1:] if "=" not in word]
            if len(bare) != 5 or not all(re.fullmatch(r"[-+.\deE]+", values.get(key, "")) for key in (*KEYS, "l")):
                raise ValueError(f"line {number}: cannot read the transistor '{line[:80]}'")
            transistors.append((words[0], bare[:4], bare[4], {key: float(value) for key, value in values.items()}))
        elif words[0][0] in "Xx":
            lines.append(line)
        else:
            raise ValueError(f"line {number}: cannot read '{line[:80]}'")
    if not name or not any(line.split()[:1] == [".ends"] for line in lines if line.split()):
        raise ValueError("no complete .subckt")
    return lines, transistors, name


def merge(transistors):
    """Joins fingers with the same model, length, gate, body and pair of channel nets. A finger drawn
    the other way round adds its drain area to the group's source side and the reverse."""
    groups = {}
    for name, (drain, gate, source, body), model, values in transistors:
        key = (model, round(values["l"], 6), gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, body], "model": model, "l": values["l"], "nf": 0,
                           **{k: 0.0 for k in KEYS}}
        group = groups[key]
        same = drain == group["nets"][0]
        group["nf"] += 1
        group["w"] += values["w"]
        group["ad"] += values["ad" if same else "as"]
        group["as"] += values["as" if same else "ad"]
        group["pd"] += values["pd" if same else "ps"]
        group["ps"] += values["ps" if same else "pd"]
    return list(groups.values())


def write(lines, groups):
    out = []
    for line in lines:
        if line.startswith("* ") and "extracted by Magic" in line:
            line = line.replace("extracted by Magic", "extracted by Magic, fingers merged by tools/merge_fingers.py")
        if line.split()[:1] == [".ends"]:
            out += [f"{g['name']} {' '.join(g['nets'])} {g['model']} w={g['w']:.6g} l={g['l']:.6g} nf={g['nf']} "
                    f"ad={g['ad']:.6g} as={g['as']:.6g} pd={g['pd']:.6g} ps={g['ps']:.6g}" for g in groups]
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST")
    try:
        lines, transistors, _ = parse(Path(sys.argv[1]).read_text())
        if not transistors:
            raise ValueError("no transistor in the netlist")
        groups = merge(transistors)
        Path(sys.argv[2]).write_text(write(lines, groups))
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers.py: {error}")
    print(f"{len(transistors)} fingers into {len(groups)} transistors")


if __name__ == "__main__":
    main()
