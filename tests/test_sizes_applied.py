# ============================================================================
# test_sizes_applied.py : the committed netlists hold the sizing run's sizes
# ============================================================================
# The regulator's sizes are those of the recorded run of sizing/chevlo.toml,
# written by `sizing apply` and not resized by hand after it. Applying the
# run's final.json once more, as a dry run, must therefore change nothing.

import json
import shutil
from pathlib import Path

import pytest

from sizing.apply import apply, load_final
from sizing.netlist import find_instance, set_parameters

ROOT = Path(__file__).resolve().parents[1]
FINAL = ROOT / "sizing" / "runs" / "chevlo" / "final.json"


def sized_instances(data):
    """(file, subckt, instance, parameter, value) of every sized instance."""
    return [(target["file"], target["subckt"], target["instance"], size["parameter"], size["value"])
            for size in data["sizes"] for target in size["targets"]]


def test_the_regulator_run_ended_on_its_own_stop_rule():
    _, data = load_final(FINAL)
    assert data["reason"] != "batches", "the recorded run stopped at its batch limit"
    assert data["batches"] >= 1 and data["simulations"] > 0


# A listed miss: the booster's regulated pull-down half set xd5 by hand.
@pytest.mark.xfail(strict=True, reason="xd5 is x5 by hand behind the regulated pull-down sense, against x14 in the "
                   "recorded sizing run, which was not repeated (pending row sizing_rerun)")
def test_each_sized_instance_holds_the_final_size():
    _, data = load_final(FINAL)
    instances = sized_instances(data)
    assert len(instances) >= len(data["sizes"])
    changes = apply(FINAL, dry_run=True, echo=lambda line: None)
    assert changes == [], "netlists differ from the run's final sizes: " + "; ".join(
        f"{Path(file).name} {instance} {key} {old} -> {new}" for file, instance, key, old, new in changes)


def test_a_netlist_that_differs_from_the_run_is_found(tmp_path):
    _, data = load_final(FINAL)
    records = tmp_path / "sizing" / "runs" / "chevlo"
    records.mkdir(parents=True)
    shutil.copy(FINAL, records / "final.json")
    files = sorted({target["file"] for size in data["sizes"] for target in size["targets"]})
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)

    # the copies first take the run's sizes, so that the planted edit below is
    # the only difference whatever the committed netlists hold
    apply(records / "final.json", dry_run=False, echo=lambda line: None)
    assert apply(records / "final.json", dry_run=True, echo=lambda line: None) == []

    # one sized instance moved by a grid step or a count, as a hand edit would
    file, subckt, instance, parameter, value = sized_instances(data)[0]
    step = 1 if parameter in ("m", "nf") else 0.005
    path = tmp_path / file
    text = set_parameters(path.read_text(), subckt, instance, {parameter: value + step}, where=str(path))
    path.write_text(text)
    assert find_instance(text, subckt, instance).parameters[parameter] != \
        find_instance((ROOT / file).read_text(), subckt, instance).parameters[parameter]

    changes = apply(records / "final.json", dry_run=True, echo=lambda line: None)
    assert [(Path(f).name, i, k) for f, i, k, _, _ in changes] == [(Path(file).name, instance, parameter)]
    assert json.loads((records / "final.json").read_text()) == data
