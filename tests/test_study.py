import math
import subprocess
from pathlib import Path

import pytest

from osh import cdl, study

ROOT = Path(__file__).parent.parent


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_run_cells_of_a_commit(tmp_path):
    cells = study.run_cells(head(), tmp_path)
    committed = subprocess.run(["git", "show", f"{head()}:cells/osh_qlat.cdl"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout
    assert (cells / "osh_qlat.cdl").read_text() == committed


def test_run_cells_of_a_dirty_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not in git"):
        study.run_cells(f"{head()} with uncommitted changes", tmp_path)


def test_run_cells_of_an_unknown_commit_fails(tmp_path):
    with pytest.raises(study.StudyError, match="git cannot give the cells of commit 0000000"):
        study.run_cells("0000000", tmp_path)


def test_kit_subckt_loads_its_inner_nets():
    text = study.kit_subckt("sg13g2_dfrbp_1")
    assert text.startswith(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS")
    assert "Cwire_net6 net6 VSS" in text and "Cwire_CLK " not in text


def test_kit_subckt_fails_on_a_missing_cell_or_file(tmp_path):
    with pytest.raises(cdl.CdlError, match="no subcircuit nokit_cell"):
        study.kit_subckt("nokit_cell")
    with pytest.raises(cdl.CdlError, match="no such file"):
        study.kit_subckt("sg13g2_dfrbp_1", tmp_path / "absent.spice")


def test_run_jobs_keeps_a_listed_error_and_prints_what_is_not_quiet(capsys):
    def broken():
        raise study.StudyError("no deck")
    found = study.run_jobs([(("strike", 1), lambda: 3), (("timing", 2), lambda: 4), (("strike", 3), broken)], 2,
                                (study.StudyError,), RuntimeError, lambda key: key[0] == "strike")
    assert found[("strike", 1)] == 3 and found[("timing", 2)] == 4
    assert isinstance(found[("strike", 3)], RuntimeError) and str(found[("strike", 3)]) == "no deck"
    printed = capsys.readouterr().out
    assert "timing 2 done" in printed and "strike 3 failed" in printed and "strike 1" not in printed


def test_run_jobs_lets_an_unlisted_error_through():
    def broken():
        raise KeyError("x")
    with pytest.raises(KeyError):
        study.run_jobs([(("a",), broken)], 1, (study.StudyError,), RuntimeError)


def test_finished_fails_where_a_job_failed_and_names_it(capsys, tmp_path):
    assert study.finished("study", tmp_path / "r.rst", {("a", 1): 3}) == 0
    assert study.finished("study", tmp_path / "r.rst", {("a", 1): 3, ("b", 2): RuntimeError("x")}) == 1
    assert "study: 1 runs failed, and the report lists them: b 2" in capsys.readouterr().err


def test_ps_gives_each_report_its_format():
    assert study.ps(12.35e-12) == "12.3" and study.ps(12.35e-12, 0) == "12" and study.ps(12.35e-12, 2) == "12.35"
    assert study.ps(math.nan) == "n/a" and study.ps(None) == "n/a"
    assert study.ps(math.inf, 0, "none") == "none" and study.ps(None, 0, "none") == "none"
    assert study.ns(2.5e-9) == "2.500"


def test_table_widens_each_column_to_its_widest_cell():
    assert study.table(("a", "bb"), [(1, "ccc"), ("dddd", 2)]) == [
        "====  ===", "a     bb", "====  ===", "1     ccc", "dddd  2", "====  ===", ""]
    assert study.table(("a", "bb"), iter([(1, 2)]), [3, 0]) == ["===  ==", "a    bb", "===  ==", "1    2", "===  ==", ""]


def test_a_study_without_saved_results_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such file"):
        study.saved_results(tmp_path / "absent.pickle")
    study.save_results(tmp_path / "new" / "results.pickle", {"results": {("a",): 1}})
    assert study.saved_results(tmp_path / "new" / "results.pickle") == {"results": {("a",): 1}}


def test_pwl_writes_every_digit_of_each_point():
    assert study.pwl([(0, 0), (1.5e-10, 1.2), (2.000000001e-9, 0)]) == "0.0 0.0 1.5e-10 1.2 2.000000001e-09 0.0"
