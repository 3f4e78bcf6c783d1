# ============================================================================
# convergence.py : ngspice messages of an unconverged operating point
# ============================================================================

UNCONVERGED = ("source stepping failed", "iteration limit reached", "no convergence")


def first_unconverged(lines):
    """Line number and text of the first line that reports an unconverged operating point."""
    for number, line in enumerate(lines, 1):
        if any(message in line.lower() for message in UNCONVERGED):
            return number, line.strip()
    return None
