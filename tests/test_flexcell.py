import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "flexcell"
sys.path.insert(0, str(ROOT / "flow" / "flexcell"))

import counts  # noqa: E402

CELLS = ["fill", "inv_x1", "nand2_x1"]


def changed(tmp_path, change):
    """A copy of the report with two rules, its drc items passed through change."""
    report = json.loads((CASES / "two_rules.json").read_text())
    report["checks"]["drc"]["items"] = change(report["checks"]["drc"]["items"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_two_rules_counted_in_either_order(tmp_path, order):
    found = counts.read_report(changed(tmp_path, lambda items: items[::order]), CELLS)
    assert found == {"fill": {}, "inv_x1": {"Gat.c": 2}, "nand2_x1": {"Gat.c": 4, "pSD.i": 3}}
    assert list(counts.by_rule(found).items()) == [("Gat.c", (2, 6)), ("pSD.i", (1, 3))]


def test_one_rule_with_two_texts_added(tmp_path):
    extra = {"name": "inv_x1/Gat.c", "status": "fail", "text": "KLayout: 1 of 'another text' at (0.51, 0.067)"}
    found = counts.read_report(changed(tmp_path, lambda items: items + [extra]), CELLS)
    assert found["inv_x1"] == {"Gat.c": 3}


def test_missing_report_refused(tmp_path):
    with pytest.raises(counts.CountError, match="missing"):
        counts.read_report(tmp_path / "report.json", CELLS)


def test_garbled_report_refused():
    with pytest.raises(counts.CountError, match="not a signoff report"):
        counts.read_report(CASES / "garbled.json", CELLS)


def test_drc_that_did_not_run_refused():
    with pytest.raises(counts.CountError, match="did not run"):
        counts.read_report(CASES / "not_run.json", CELLS)


def test_drc_left_out_refused(tmp_path):
    report = json.loads((CASES / "two_rules.json").read_text())
    report["not_run"].append("drc")
    del report["checks"]["drc"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(counts.CountError, match="was not run"):
        counts.read_report(tmp_path / "report.json", CELLS)


def test_cell_not_judged_refused():
    with pytest.raises(counts.CountError, match="judged no dff_x1"):
        counts.read_report(CASES / "two_rules.json", CELLS + ["dff_x1"])


def test_unknown_cell_refused():
    with pytest.raises(counts.CountError, match="names no cell"):
        counts.read_report(CASES / "two_rules.json", ["inv_x1", "nand2_x1"])


def test_item_without_a_count_refused(tmp_path):
    def reworded(items):
        items[1]["text"] = "KLayout: two of 'Min. GatPoly extension over Activ (end cap) = 0.18'"
        return items

    with pytest.raises(counts.CountError, match="unreadable drc item inv_x1/Gat.c"):
        counts.read_report(changed(tmp_path, reworded), CELLS)
