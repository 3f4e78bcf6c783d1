#!/usr/bin/env python3
# =============================================================================
# oplog.py : refuse a run whose operating point did not converge
# =============================================================================
"""ngspice goes on with an unconverged operating point after its last
stepping method fails, and every AC run solves its own, so a bench with an
.op and AC runs can print figures taken at the wrong state. The post scripts
read the line of the run log that asks them for a figure here too."""

import os
import sys
from pathlib import Path

# The sizing tool refuses the same messages, so the list is read from its
# package and the project root goes on the path for a run from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.convergence import first_unconverged  # noqa: E402


class OperatingPointError(RuntimeError):
    pass


class RunLogError(RuntimeError):
    pass


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path}: missing")
    found = first_unconverged(path.read_text(errors="replace").splitlines())
    if found:
        number, line = found
        raise OperatingPointError(f"{path}: line {number}: {line}")


def asked_line(path, prefix, what):
    """The one line of a run log that starts with prefix, stripped, or None for a
    log without one: a deck asks its post script for a figure with such a line."""
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path}: missing")
    asked = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip().startswith(prefix)]
    if len(asked) > 1:
        raise RunLogError(f"{path}: asks for {what} {len(asked)} times")
    return asked[0] if asked else None


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
    except OperatingPointError as error:
        print(f"oplog: {error}", file=sys.stderr)
        sys.exit(1)
