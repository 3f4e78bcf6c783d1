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

FAILED_OPERATING_POINT = ("source stepping failed", "iteration limit reached", "no convergence")


class OperatingPointError(RuntimeError):
    pass


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path}: missing")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if any(text in line.lower() for text in FAILED_OPERATING_POINT):
            raise OperatingPointError(f"{path}: line {number}: {line.strip()}")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
    except OperatingPointError as error:
        print(f"oplog: {error}", file=sys.stderr)
        sys.exit(1)
