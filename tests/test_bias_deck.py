# =============================================================================
# test_bias_deck.py : measures of the bias start-up deck on known waveforms
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_on_waveforms(folder, iea, ready, ibst=((0, 0), ("10u", "200n")), iseq=((0, 0), ("10u", "100n"))):
    """Run the deck's measures with the bias replaced by PWL sinks on its three
    outputs and a PWL source on READY. The input diodes become resistors, so
    that the deck needs no device models."""
    title, _, body = DECK.read_text().partition("\n")
    body = body.replace(".include ../ip/chevlo_bias.sp\n", "").replace(".include bias_loads.sp\n", "")
    body, diodes = re.subn(r"^xloads\s+vin\s+(\w+)\s+(\w+)\s+(\w+)\s+bias_loads$",
                           r"rpea \1 vin 1k\nrpbst \2 vin 1k\nrpseq \3 vin 1k", body, flags=re.MULTILINE)
    assert diodes == 1

    def pwl(points):
        return "pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"

    sources = "\n".join([f"isea iea 0 {pwl(iea)}", f"isbst ibst 0 {pwl(ibst)}", f"isseq iseq 0 {pwl(iseq)}",
                         f"vready ready 0 {pwl(ready)}"])
    body, count = re.subn(r"^xdut .*$", sources, body, flags=re.MULTILINE)
    assert count == 1
    (folder / "bias.sp").write_text(f"{title}\n.param vdd = 1.8\n{body}")
    result = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


# IEA reaches 400 nA at 6 us and 500 nA at 8 us, so it enters 485 nA to 515 nA at 7.7 us
RISE = [(0, 0), ("2u", 0), ("6u", "400n"), ("8u", "500n")]


def ready_at(*edges):
    """READY from 0 to 1.8 V in 10 ns at each rise, back to 0 at each fall."""
    points, level = [(0, 0)], 0
    for edge in edges:
        start = float(edge.rstrip("u"))
        points += [(f"{start}u", level), (f"{start + 0.01}u", 1.8 - level)]
        level = 1.8 - level
    return points


# --- Start-up time ---------------------------------------------------------------

@pytest.mark.parametrize("ready, expected", [(ready_at("4u"), 7.7), (ready_at("9u"), 9.005)])
def test_start_is_the_later_of_iea_and_ready(tmp_path, ready, expected):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready)
    assert figures["bias_start_us"] == pytest.approx(expected, abs=0.01)


def test_start_counts_the_last_rise_of_ready(tmp_path):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at("1u", "2u", "8.5u"))
    assert figures["bias_start_us"] == pytest.approx(8.505, abs=0.01)


def test_start_counts_the_return_from_an_overshoot(tmp_path):
    # 530 nA at 7 us, back to 500 nA at 9 us, so inside 515 nA from 8 us
    overshoot = [(0, 0), ("2u", 0), ("7u", "530n"), ("9u", "500n")]
    figures, _ = run_on_waveforms(tmp_path, overshoot, ready_at("4u"))
    assert figures["bias_start_us"] == pytest.approx(8.0, abs=0.01)


# --- READY before the core runs ---------------------------------------------------
# IEA of RISE reaches half its 500 nA at 4.5 us.

def test_early_ready_is_the_pulse_length(tmp_path):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at("1u", "2u", "9u"))
    assert figures["ready_early_us"] == pytest.approx(1.0, abs=0.01)


def test_early_ready_stops_where_iea_reaches_half(tmp_path):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at("3u"))
    assert figures["ready_early_us"] == pytest.approx(1.495, abs=0.01)


@pytest.mark.parametrize("edges", [("0.5u", "0.8u", "1u", "2u", "9u"), ("0.5u", "1.5u", "2u", "2.3u", "9u")])
def test_early_ready_takes_the_longest_pulse(tmp_path, edges):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at(*edges))
    assert figures["ready_early_us"] == pytest.approx(1.0, abs=0.01)


def test_no_early_ready_after_iea_reaches_half(tmp_path):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at("5u"))
    assert figures["ready_early_us"] == 0


def test_no_ready_figure_when_iea_never_flows(tmp_path):
    figures, out = run_on_waveforms(tmp_path, [(0, 0), ("60u", 0)], ready_at("1u", "2u"))
    assert "ready_early_us" not in figures
    assert "no READY figure" in out


# --- Settled currents --------------------------------------------------------------

def test_settled_currents_are_each_outputs_own(tmp_path):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at("4u"),
                                  ibst=[(0, 0), ("10u", "230n")], iseq=[(0, 0), ("10u", "120n")])
    assert figures["iea_na"] == pytest.approx(500, abs=0.5)
    assert figures["ibst_na"] == pytest.approx(230, abs=0.5)
    assert figures["iseq_na"] == pytest.approx(120, abs=0.5)


# --- No figure from a failed start ------------------------------------------------

def test_no_figure_when_ready_never_rises(tmp_path):
    figures, out = run_on_waveforms(tmp_path, RISE, [(0, 0), ("60u", 0)])
    assert "bias_start_us" not in figures
    assert "READY did not rise" in out


def test_no_figure_when_ready_falls_at_the_end(tmp_path):
    figures, _ = run_on_waveforms(tmp_path, RISE, ready_at("4u", "59u"))
    assert "bias_start_us" not in figures


def test_no_figure_when_iea_still_moves(tmp_path):
    creeping = RISE + [("55u", "500n"), ("60u", "520n")]
    figures, out = run_on_waveforms(tmp_path, creeping, ready_at("4u"))
    assert "bias_start_us" not in figures
    assert "iea_na" not in figures
    assert "no settled outputs" in out


def test_no_figure_from_a_core_that_runs_at_a_tenth(tmp_path):
    low = [(0, 0), ("2u", 0), ("8u", "50n")]
    figures, _ = run_on_waveforms(tmp_path, low, ready_at("4u"))
    assert "bias_start_us" not in figures
    assert "iea_na" not in figures
