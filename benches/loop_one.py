#!/usr/bin/env python3
# =============================================================================
# loop_one.py : phase margin of a one-load loop deck
# =============================================================================
"""Post script of the one-load loop decks, each of which holds one copy
of the regulator and writes loop_v_NAME.txt and loop_i_NAME.txt, swept from
10 mHz so that the sense of the loop at DC is read as well."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_pm import LoopDataError, check_operating_point, loop_figures, loop_gain, read_columns  # noqa: E402
from oplog import OperatingPointError, check_log  # noqa: E402


def case_name(folder):
    names = sorted(path.name[len("loop_v_"):-len(".txt")] for path in folder.glob("loop_v_*.txt"))
    if len(names) != 1:
        raise LoopDataError(f"{folder}: expected one loop_v_NAME.txt, found {len(names)}")
    return names[0]


def main(folder):
    folder = Path(folder)
    check_log(folder / "run.log")
    name = case_name(folder)
    check_operating_point(folder / "loop_op.txt", (name,))
    frequency, (v_return, v_forward) = read_columns(folder / f"loop_v_{name}.txt", 2)
    frequency_i, (i_source,) = read_columns(folder / f"loop_i_{name}.txt", 1)
    if frequency.size != frequency_i.size or (frequency != frequency_i).any():
        raise LoopDataError(f"{name}: the two runs have different frequency points")
    margin, crossover, sign = loop_figures(frequency, loop_gain(v_return, v_forward, i_source))
    print(f"pm_{name}_deg = {margin:.3f}")
    print(f"crossover_{name}_hz = {crossover:.6g}")
    print(f"sign_{name}_deg = {sign:.3f}")
    print(f"loop_sign_deg = {abs(sign):.3f}")
    return name, margin, sign


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (LoopDataError, OperatingPointError) as error:
        print(f"loop_one: {error}", file=sys.stderr)
        sys.exit(1)
