# =============================================================================
# test_step_decks.py : measures of the load-step decks on known waveforms
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_on_waveform(folder, deck, points):
    """Run a deck's measures with VOUT forced by a PWL source in place of the regulator."""
    title, _, body = (BENCHES / deck).read_text().partition("\n")
    body = body.replace(".include ../ip/chevlo.sp\n", "")
    body, count = re.subn(r"^xdut .*$", "vforce vout 0 pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")",
                          body, flags=re.MULTILINE)
    assert count == 1
    (folder / deck).write_text(f"{title}\n.param vdd = 1.6\n{body}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


# --- High-range step: settling error ---------------------------------------------

def step_waveform(rise_bump, fall_bump):
    """Edges at 3 us and 8 us. The rising step settles at 1.195 V and the falling
    one at 1.2 V, each with a bump 1.5 us after its edge ends and a larger one
    0.6 us after it, inside the 1 us that the figure leaves out."""
    return [(0, 1.2), ("3u", 1.2), ("3.05u", 1.06), ("3.3u", 1.195),
            ("3.65u", 1.195), ("3.7u", 1.245), ("3.75u", 1.195),
            ("4.55u", 1.195), ("4.6u", 1.195 + rise_bump), ("4.65u", 1.195), ("8u", 1.195),
            ("8.05u", 1.3), ("8.3u", 1.2),
            ("8.65u", 1.2), ("8.7u", 1.15), ("8.75u", 1.2),
            ("9.55u", 1.2), ("9.6u", 1.2 - fall_bump), ("9.65u", 1.2), ("14u", 1.2)]


@pytest.mark.parametrize("rise_bump, fall_bump", [(0.010, 0.004), (0.004, 0.010)])
def test_settle_error_is_the_worse_edge(tmp_path, rise_bump, fall_bump):
    figures, _ = run_on_waveform(tmp_path, "step.sp", step_waveform(rise_bump, fall_bump))
    assert figures["settle_error_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["undershoot_mv"] == pytest.approx(140.0, abs=0.5)


def test_settle_error_needs_a_settled_final_value(tmp_path):
    points = step_waveform(0.004, 0.004)[:-1] + [("12u", 1.2), ("14u", 1.3)]
    figures, out = run_on_waveform(tmp_path, "step.sp", points)
    assert "settle_error_mv" not in figures
    assert "settling error not measured" in out


# --- Low-range step -------------------------------------------------------------------

def low_waveform(dip, peak):
    """Edges from 5 us to 6 us and from 26 us to 27 us. VOUT dips to 1.2 V - dip,
    climbs at 0.1 V/us and settles at 1.19 V. After the fall it peaks at
    1.19 V + peak, swings down at 0.1 V/us to 1.1 V and climbs at 0.05 V/us to
    settle at 1.21 V, so it is back above 1.164 V 1.28 us after the swing ends."""
    low = 1.2 - dip
    top = 1.19 + peak
    swing = 29 + (top - 1.1) / 0.1
    return [(0, 1.2), ("5u", 1.2), ("5.5u", low), (f"{5.5 + (1.19 - low) / 0.1}u", 1.19), ("26u", 1.19),
            ("27u", top), ("29u", top), (f"{swing}u", 1.1), (f"{swing + 2.2}u", 1.21), ("47u", 1.21)]


@pytest.mark.parametrize("dip, peak, step, settle", [
    (0.2, 0.1, 200.0, 30.9 + 1.28 - 27),
    (0.1, 0.25, 250.0, 32.4 + 1.28 - 27),
])
def test_low_step_figures(tmp_path, dip, peak, step, settle):
    figures, _ = run_on_waveform(tmp_path, "low_step.sp", low_waveform(dip, peak))
    assert figures["low_undershoot_mv"] == pytest.approx(1000 * dip, abs=0.5)
    assert figures["low_overshoot_mv"] == pytest.approx(1000 * peak, abs=0.5)
    assert figures["low_step_mv"] == pytest.approx(step, abs=0.5)
    assert figures["low_settle_us"] == pytest.approx(settle, abs=0.02)


def test_rising_edge_can_settle_last(tmp_path):
    # a slow climb after the dip, 0.02 V/us, and a falling edge that stays in the band
    points = [(0, 1.2), ("5u", 1.2), ("5.5u", 1.0), ("15.5u", 1.2), ("26u", 1.2),
              ("27u", 1.23), ("28u", 1.2), ("47u", 1.2)]
    figures, _ = run_on_waveform(tmp_path, "low_step.sp", points)
    assert figures["low_settle_us"] == pytest.approx(5.5 + 8.2 - 6.0, abs=0.02)
    assert figures["low_overshoot_mv"] == pytest.approx(30.0, abs=0.5)


def test_low_step_back_in_the_band_when_the_edge_ends_settles_at_zero(tmp_path):
    # out of the band during the rising edge only, inside it after both edges
    points = [(0, 1.2), ("5u", 1.2), ("5.5u", 1.10), ("5.9u", 1.2), ("26u", 1.2), ("27u", 1.23),
              ("28u", 1.2), ("47u", 1.2)]
    figures, _ = run_on_waveform(tmp_path, "low_step.sp", points)
    assert figures["low_settle_us"] == 0.0
    assert figures["low_step_mv"] == pytest.approx(100.0, abs=0.5)


def test_low_step_off_regulation_prints_no_figure(tmp_path):
    figures, out = run_on_waveform(tmp_path, "low_step.sp", [(0, 1.0), ("47u", 1.0)])
    assert not figures
    assert "regulating and flat before the rising edge 0" in out


def test_low_step_not_back_in_band_prints_no_settling(tmp_path):
    points = low_waveform(0.2, 0.1)[:-1] + [("40u", 1.21), ("47u", 1.1)]
    figures, out = run_on_waveform(tmp_path, "low_step.sp", points)
    assert set(figures) == {"low_undershoot_mv"}
    assert "before the end of the run 0" in out
