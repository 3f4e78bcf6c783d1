#!/usr/bin/env python3
# =============================================================================
# oplog.py : refuse a run whose operating point did not converge
# =============================================================================
"""ngspice goes on with an unconverged operating point after its last
stepping method fails, and every AC run solves its own, so a bench with an
.op and AC runs can print figures taken at the wrong state."""

import os
import sys
from pathlib import Path

# The sizing tool refuses the same messages, so the list is read from its
# package and the project root goes on the path for a run from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.convergence import first_unconverged  # noqa: E402


class OperatingPointError(RuntimeError):
    pass


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path}: missing")
    found = first_unconverged(path.read_text(errors="replace").splitlines())
    if found:
        number, line = found
        raise OperatingPointError(f"{path}: line {number}: {line}")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
    except OperatingPointError as error:
        print(f"oplog: {error}", file=sys.stderr)
        sys.exit(1)
