import subprocess
from pathlib import Path

import pytest

from osh import study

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
