# ============================================================================
# test_model_card.py : model card reproducibility and the logic deck's start
# ============================================================================

import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, fit, trim_logic
from model.bench import BenchError
from model.fit import FitError

CASE = Path(__file__).parent / "cases" / "model_fit"
CORNER = json.loads((CASE / "corner.json").read_text())
UT = fit.thermal_voltage(CORNER["temp"])
PERTURBATION = 1e-9
PARAMETER_MOVE = 1e-3
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ECHO_KEYS = ("pass_cap", "pass_drain", "ea_cap", "comp_supply", "comp_cap", "comp_run", "comp_turn", "comp_sink",
             "div_dc", "div_ac")


# --- Case ------------------------------------------------------------------------------
# A perturbed copy moves every value of the data files and logs by one part in
# 1e9, as another machine's rounding would, but no sweep or time column, no
# column of a source that a staircase sets (the stepped source first, then
# the pass array's drain voltage) and no whole number (codes, signs of a run).
# The sign comes from the value's last bit, so that a value given twice, as
# the divider's VOUT at every code is, moves the same way twice.
STAIRCASE_SOURCES = {"ea_dc": 1, "ea_out": 1, "pass_dc": 2}

def perturbed(values):
    values = np.asarray(values, float)
    sign = np.where(values.view(np.int64) & 1, 1.0, -1.0)
    return np.where(values == np.round(values), values, values * (1.0 + PERTURBATION * sign))


def copy_case(target, perturb):
    for source in sorted(CASE.glob("*/*")):
        folder = target / source.parent.name
        folder.mkdir(parents=True, exist_ok=True)
        if not perturb:
            shutil.copy(source, folder / source.name)
        elif source.suffix == ".txt":
            data = np.loadtxt(source, ndmin=2)
            scale = np.all(data == data[:, :1], axis=0)
            scale[1:2 * STAIRCASE_SOURCES.get(source.stem.rsplit("_", 1)[0], 0):2] = True
            np.savetxt(folder / source.name, np.where(scale, data, perturbed(data)), fmt="%.15e")
        elif source.suffix == ".log":
            lines = []
            for line in source.read_text().splitlines():
                words = line.split()
                if words and words[0] in ECHO_KEYS:
                    words = [f"{float(perturbed(float(word))):.15e}" if NUMBER.fullmatch(word) else word
                             for word in words]
                lines.append(" ".join(words))
            (folder / source.name).write_text("\n".join(lines) + "\n")
    return {folder.name: bench.Run(folder, next(folder.glob("*.log")).read_text(), 0.0)
            for folder in sorted(target.iterdir())}


def card(runs):
    """Every fit of the card on the case's runs, the booster's two ranges side by side."""
    with ThreadPoolExecutor(2) as pool:
        high = pool.submit(bench.fit_comp_range, runs, UT, "high")
        low = pool.submit(bench.fit_comp_range, runs, UT, "low")
        groups = [bench.fit_pass_block(runs, CORNER["vdd"], UT), bench.fit_ea_block(runs),
                  high.result(), low.result(), bench.fit_div_block(runs)]
    return bench.model_parameters(groups, UT), [entry for group in groups for entry in group[bench.CONVERGENCE]]


@pytest.fixture(scope="module")
def cards(tmp_path_factory):
    folders = [tmp_path_factory.mktemp(name) for name in ("plain", "perturbed")]
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda args: card(copy_case(*args)), zip(folders, (False, True))))


# --- Fits ---------------------------------------------------------------------------------

def test_every_fit_converges_inside_its_count(cards):
    for _, log in cards:
        names = [entry.fit for entry in log]
        assert len(names) == len(set(names))
        assert {"pass_high", "booster_high_1", "booster_low_2", "hold_up_1", "hold_down_2", "sink_low",
                "divider", "amplifier_low_1"} <= set(names)
        for entry in log:
            assert entry.status > 0 and entry.evaluations <= entry.limit


def test_a_perturbation_of_the_inputs_moves_no_parameter_by_more_than_a_thousandth(cards):
    (plain, _), (moved, _) = cards
    assert plain.keys() == moved.keys()
    for name, value in plain.items():
        assert abs(moved[name] - value) <= PARAMETER_MOVE * abs(value), name


def test_the_perturbed_copy_differs_from_the_case(tmp_path):
    runs = copy_case(tmp_path, True)
    time, (gate, _) = blocks.read_columns(runs["comp_high"].folder / "comp_tran_high.txt", 2)
    case_time, (case_gate, _) = blocks.read_columns(CASE / "comp_high" / "comp_tran_high.txt", 2)
    assert np.array_equal(time, case_time)
    change = np.abs(gate / case_gate - 1.0)[case_gate != 0]
    assert change.max() == pytest.approx(PERTURBATION, rel=1e-3) and change.min() > 0.5 * PERTURBATION


def test_a_fit_that_reaches_its_count_is_refused(monkeypatch):
    monkeypatch.setattr(fit, "SMALL_EVALUATIONS", 2)
    vd = np.linspace(-0.09, 0.09, 13)
    with pytest.raises(FitError, match="not converged in 2 evaluations"):
        fit.fit_tanh(vd, fit.amplifier_current(2.5e-6, 3.1e-6, 88e-6, -0.4e-3, vd))


# --- Logic deck -----------------------------------------------------------------------------

def test_the_logic_deck_reaches_its_operating_point_on_every_card_of_the_case(cards, tmp_path, monkeypatch):
    osdi = tmp_path / "chevlo.osdi"
    subprocess.run(["openvaf", str(bench.SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    monkeypatch.setattr(bench, "OSDI", osdi)
    vvp = trim_logic.compile_register(tmp_path / "register")
    edges, _ = trim_logic.schedule(trim_logic.bench_codes())
    for number, (params, _) in enumerate(cards):
        folder = tmp_path / f"card{number}"
        folder.mkdir()
        (folder / "chevlo_fit.inc").write_text(bench.model_card(params))
        run = trim_logic.run_logic(folder / "logic", CORNER["vdd"], folder / "chevlo_fit.inc", vvp, edges, 2e-6)
        assert "stepping" not in run.log and "singular" not in run.log
        assert "Initial Transient Solution" in run.log


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping"])
def test_an_operating_point_found_by_stepping_is_refused(tmp_path, monkeypatch, note):
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text, label: bench.Run(folder, note + "\n", 0.1))
    card_file = tmp_path / "card.inc"
    card_file.write_text("* empty\n")
    vvp = tmp_path / "register.vvp"
    vvp.write_text("")
    monkeypatch.setattr(bench, "OSDI", vvp)
    with pytest.raises(BenchError, match="stepping"):
        trim_logic.run_logic(tmp_path / "logic", 1.8, card_file, vvp, trim_logic.schedule([16])[0], 1e-6)
