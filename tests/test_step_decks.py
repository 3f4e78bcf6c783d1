# =============================================================================
# test_step_decks.py : measures of the load-step decks on known waveforms
# =============================================================================
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def post_script(deck):
    """The post script that signoff/chevlo.toml gives the bench of a deck."""
    config = tomllib.loads((ROOT / "signoff" / "chevlo.toml").read_text())
    posts = [bench["post"] for bench in config["bench"] if bench.get("deck") == f"benches/{deck}"]
    assert len(posts) == 1, f"{deck}: {len(posts)} benches with a post script"
    command = posts[0].split()
    assert command[0] == "python3"
    return [sys.executable, str(ROOT / command[1]), *command[2:]]


def run_on_waveform(folder, deck, points):
    """Run a deck's measures and its post script with VOUT forced by a PWL source in
    place of the regulator, the deck's log kept as run.log as the sign-off keeps it."""
    title, _, body = (BENCHES / deck).read_text().partition("\n")
    body = body.replace(".include ../ip/chevlo.sp\n", "").replace(".include trim_code16.sp\n", "")
    body = body.replace(".include ticks.sp\n", f".include {BENCHES / 'ticks.sp'}\n")
    body, count = re.subn(r"^xdut .*$", "vforce vout 0 pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")",
                          body, flags=re.MULTILINE)
    assert count == 1
    (folder / deck).write_text(f"{title}\n.param vdd = 1.6\n{body}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    (folder / "run.log").write_text(result.stdout)
    post = subprocess.run([*post_script(deck), str(folder)], capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figures = {}
    for line in (result.stdout + post.stdout).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + post.stdout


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


def test_release_excess_is_read_at_the_end_of_the_falling_edge(tmp_path):
    figures, _ = run_on_waveform(tmp_path, "step.sp", step_waveform(0.004, 0.004))
    assert figures["release_excess_mv"] == pytest.approx(80.0, abs=0.05)
    assert figures["release_overshoot_mv"] == pytest.approx(105.0, abs=0.5)


def test_settle_error_and_release_excess_need_a_settled_final_value(tmp_path):
    points = step_waveform(0.004, 0.004)[:-1] + [("12u", 1.2), ("14u", 1.3)]
    figures, out = run_on_waveform(tmp_path, "step.sp", points)
    assert "settle_error_mv" not in figures
    assert "settling error not measured" in out
    assert "release_excess_mv" not in figures
    assert "falling step not measured" in out


# --- High-range step: second minimum -------------------------------------------

def rebound_waveform(rise):
    """The step waveform with the rising edge's first 1.5 us replaced by the given points."""
    return [(0, 1.2), ("3u", 1.2)] + rise + [("4.5u", 1.195)] + step_waveform(0.004, 0.004)[7:]


def test_second_minimum_is_the_dip_after_a_rebound_below_the_final_level(tmp_path):
    # the ss_cold case: the first rebound, 1.172 V at 39 ns, stays below the 1.195 V
    # that VOUT reaches by 1.1 us, and VOUT dips to 1.0919 V at 100 ns after it
    rise = [("3.024u", 1.074), ("3.039u", 1.172), ("3.1u", 1.0919), ("3.4u", 1.19)]
    figures, _ = run_on_waveform(tmp_path, "step.sp", rebound_waveform(rise))
    assert figures["step_second_min_v"] == pytest.approx(1.0919, abs=1e-4)
    assert figures["undershoot_mv"] == pytest.approx(126.0, abs=0.5)


def test_second_minimum_is_the_dip_after_the_rebound(tmp_path):
    rise = [("3.027u", 1.036), ("3.046u", 1.234), ("3.095u", 1.092), ("3.3u", 1.18)]
    figures, _ = run_on_waveform(tmp_path, "step.sp", rebound_waveform(rise))
    assert figures["step_second_min_v"] == pytest.approx(1.092, abs=1e-4)
    assert figures["undershoot_mv"] == pytest.approx(164.0, abs=0.5)
    assert figures["step_peak_v"] == pytest.approx(1.234, abs=1e-4)


def test_second_minimum_is_the_deeper_second_dip(tmp_path):
    # the ss_cold case of the drawn regulator: first dip 1.0883 V at 24 ns, second
    # dip 1.0730 V at 93 ns, so the undershoot and the second minimum are one point
    rise = [("3.024u", 1.0883), ("3.052u", 1.142), ("3.093u", 1.073), ("3.16u", 1.1614), ("3.5u", 1.19)]
    figures, _ = run_on_waveform(tmp_path, "step.sp", rebound_waveform(rise))
    assert figures["step_second_min_v"] == pytest.approx(1.073, abs=1e-4)
    assert figures["undershoot_mv"] == pytest.approx(127.0, abs=0.5)


def test_second_minimum_of_a_monotonic_recovery_is_the_level_after_it(tmp_path):
    # 1.06 V at 30 ns, then a straight climb to 1.19 V at 0.5 us and 1.195 V at 1.5 us,
    # so VOUT is 1.193 V at 1.1 us
    rise = [("3.03u", 1.06), ("3.5u", 1.19)]
    figures, _ = run_on_waveform(tmp_path, "step.sp", rebound_waveform(rise))
    assert figures["step_second_min_v"] == pytest.approx(1.193, abs=1e-4)


def test_no_second_minimum_when_the_undershoot_comes_late(tmp_path):
    rise = [("4.3u", 1.1), ("4.4u", 1.19)]
    figures, out = run_on_waveform(tmp_path, "step.sp", rebound_waveform(rise))
    assert "step_second_min_v" not in figures
    assert figures["undershoot_mv"] == pytest.approx(100.0, abs=0.5)
    assert "no second minimum" in out


# --- Load pulses ------------------------------------------------------------------------

GAPS = (0, 100, 200, 300)


def pulse_waveform(unders, overs, light=1.2, heavy=1.19):
    """Up pulses from 3 us every 5 us, a step to 10 mA at 23 us and down pulses
    from 27 us every 4 us, each with its second edge 100 ns plus its gap after
    the first. VOUT rests at light at 50 uA and at heavy at 10 mA, dips by the
    pulse's undershoot 30 ns after its rising edge starts, rises by its overshoot
    50 ns after its falling edge starts and is back at rest 0.5 us later."""
    points = [(0, light)]
    for k, gap in enumerate(GAPS):
        first = 3 + 5 * k
        second = first + 0.1 + gap / 1000
        points += [(f"{first}u", light), (f"{first + 0.03:.3f}u", light - unders[k]),
                   (f"{second:.3f}u", heavy), (f"{second + 0.05:.3f}u", heavy + overs[k]),
                   (f"{second + 0.5:.3f}u", light)]
    points += [("23u", light), ("23.05u", light - 0.1), ("23.5u", heavy)]
    for k, gap in enumerate(GAPS):
        first = 27 + 4 * k
        second = first + 0.1 + gap / 1000
        points += [(f"{first}u", heavy), (f"{first + 0.05:.3f}u", heavy + overs[4 + k]),
                   (f"{second:.3f}u", light), (f"{second + 0.03:.3f}u", light - unders[4 + k]),
                   (f"{second + 0.5:.3f}u", heavy)]
    return points + [("43u", heavy)]


@pytest.mark.parametrize("worst_under, worst_over", [(2, 4), (7, 1)])
def test_pulse_figures_and_their_worst(tmp_path, worst_under, worst_over):
    unders = [0.10 + 0.005 * k for k in range(8)]
    overs = [0.09 + 0.005 * k for k in range(8)]
    unders[worst_under] = 0.145
    overs[worst_over] = 0.148
    figures, _ = run_on_waveform(tmp_path, "step_pulse.sp", pulse_waveform(unders, overs))
    names = [f"pulse_{kind}_{gap}" for kind in ("up", "down") for gap in GAPS]
    for name, under, over in zip(names, unders, overs):
        assert figures[f"{name}_under_mv"] == pytest.approx(1000 * under, abs=0.5)
        assert figures[f"{name}_over_mv"] == pytest.approx(1000 * over, abs=0.5)
    assert figures["pulse_undershoot_mv"] == pytest.approx(145.0, abs=0.5)
    assert figures["pulse_overshoot_mv"] == pytest.approx(148.0, abs=0.5)


def test_pulse_not_settled_gives_no_worst(tmp_path):
    # after the first up pulse VOUT creeps back from 1.19 V to 1.2 V over 4.4 us,
    # so it still moves 2.3 mV in the 1 us before the second
    points = pulse_waveform([0.1] * 8, [0.1] * 8)
    points[points.index(("3.600u", 1.2))] = ("3.600u", 1.19)
    figures, out = run_on_waveform(tmp_path, "step_pulse.sp", points)
    assert "pulse_undershoot_mv" not in figures
    assert "pulse_overshoot_mv" not in figures
    assert "pulse_up_100_under_mv" not in figures
    assert figures["pulse_up_0_under_mv"] == pytest.approx(100.0, abs=0.5)
    assert "up pulse with a 100 ns gap not measured or not settled" in out


def test_pulse_off_regulation_prints_no_figure(tmp_path):
    figures, out = run_on_waveform(tmp_path, "step_pulse.sp", [(0, 1.0), ("43u", 1.0)])
    assert not figures
    assert "regulating and flat before the first pulse 0" in out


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
