"""Prints pass_bits, the number of PASS bits that the self-test set, from the levels a deck wrote.

The deck writes pass_levels.txt into $SIGNOFF_DIR: a line for each test it ran, holding DONE, PASS2,
PASS1, PASS0 and VDDL in volts, read after the test; lines starting with # are notes. A bit is set
above VDDL/2. A test whose DONE is low counts 0, and the figure is the fewest over the tests.
"""

import math
import os
import sys
from pathlib import Path

LEVELS_FILE = "pass_levels.txt"


def count_pass_bits(text):
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            levels = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"line {number} is not a row of voltages: {line!r}") from None
        if len(levels) != 5:
            raise ValueError(f"line {number} holds {len(levels)} values, not DONE, PASS2, PASS1, PASS0 and VDDL")
        if not all(map(math.isfinite, levels)) or levels[4] <= 0:
            raise ValueError(f"line {number} has a level that is no voltage: {line!r}")
        done, *passes, vddl = levels
        counts.append(sum(level > vddl / 2 for level in passes) if done > vddl / 2 else 0)
    if not counts:
        raise ValueError("no test's levels")
    return min(counts)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pass_bits.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / LEVELS_FILE
    try:
        bits = count_pass_bits(path.read_text())
    except (OSError, ValueError) as error:
        print(f"pass_bits.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"pass_bits = {bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
