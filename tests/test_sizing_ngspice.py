# ============================================================================
# test_sizing_ngspice.py : divider problem through the real simulator
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from sizing.problem import load
from sizing.run import Recorder, optimise
from sizing.spice import Ngspice

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SHEET_OHM = 325.0


@pytest.mark.ngspice
def test_the_divider_through_ngspice(tmp_path):
    problem = load(CASES / "divider.toml")
    runner = Ngspice(problem, tmp_path / "scratch", workers=2)
    results = runner.evaluate([np.array([40.0]), np.array([52.5])])

    for length, result in zip((40.0, 52.5), results):
        # Twelve units of about 325 ohm a square, contacts aside
        estimate = 1.2 / (12 * SHEET_OHM * length / 0.69) * 1e6
        assert result["tt"]["idiv_ua"] == pytest.approx(estimate, rel=0.1)
        assert result["ss_cold"]["idiv_ua"] < result["tt"]["idiv_ua"] < result["ff_hot"]["idiv_ua"]
        assert all(figures["fb_ratio"] == pytest.approx(0.5, abs=1e-6) for figures in result.values())
    assert results[0]["tt"]["idiv_ua"] / results[1]["tt"]["idiv_ua"] == pytest.approx(52.5 / 40.0, rel=0.03)

    # One batch of the loop, recorded
    problem.max_batches = 1
    recorder = Recorder(tmp_path / "records", problem)
    outcome = optimise(problem, runner, recorder)
    assert outcome.reason == "batches"
    assert 45.0 < outcome.sizes[0] < 60.0
    summary = json.loads((tmp_path / "records" / "summary.json").read_text())
    assert summary["batches"][0]["accepted"]["cost"] < 1e-6
