#!/usr/bin/env python3
# =============================================================================
# reset.py : trim register reset test in Icarus
# =============================================================================
"""Compile the reset bench with the register in Icarus, run it, and print
unknown_outputs, the number of TRIM bits that read x or z over every check.
A failed compile or run, or a log that lacks its checks, exits 1 with no
figure."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "trim" / "tb" / "chevlo_trim_reset_tb.sv"
RTL = ROOT / "trim" / "rtl" / "chevlo_trim.sv"
WIDTH = 5
CHECKS = 8

CHECK = re.compile(r"check (\S+) (\S+) trim=(\S+)$")


class ResetLogError(RuntimeError):
    pass


def count_unknown(text, checks=CHECKS):
    """Unknown TRIM bits over the check lines of one simulation log."""
    seen = set()
    unknown = 0
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "done":
            done = True
            continue
        if not line.startswith("check"):
            continue
        match = CHECK.match(line)
        if not match:
            raise ResetLogError(f"garbled check line: {line!r}")
        name, when, bits = match.groups()
        if len(bits) != WIDTH or not set(bits.lower()) <= set("01xz"):
            raise ResetLogError(f"TRIM is not {WIDTH} bits: {line!r}")
        if (name, when) in seen:
            raise ResetLogError(f"check {name} {when} repeated")
        seen.add((name, when))
        unknown += sum(bit in "xz" for bit in bits.lower())
    if not done:
        raise ResetLogError("the bench did not finish")
    if len(seen) != checks:
        raise ResetLogError(f"{len(seen)} checks, expected {checks}")
    return unknown


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SystemExit(f"reset: {command[0]} did not start ({error}), no figure")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"reset: {command[0]} exited with {result.returncode}, no figure")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--bench", type=Path, default=BENCH)
    args = parser.parse_args(argv)

    rtl, bench = args.rtl.resolve(), args.bench.resolve()
    for path in (rtl, bench):
        if not path.is_file():
            raise SystemExit(f"reset: {path} missing, no figure")

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(work) if work else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "chevlo_trim_reset_tb",
             str(bench), str(rtl)], folder)
        log = run(["vvp", "-n", "reset.vvp"], folder)
        (folder / "reset.log").write_text(log)

    try:
        unknown = count_unknown(log)
    except ResetLogError as error:
        raise SystemExit(f"reset: {error}, no figure")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
