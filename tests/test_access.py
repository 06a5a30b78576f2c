import os
import subprocess
from pathlib import Path

import pytest

from osh import placer

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build"

# orientations as OpenROAD's python names them
ODB = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}


def access(folder, cell, orient, offset, lef_dir):
    """The access points that OpenROAD's pin access finds on each pin of one instance of cell."""
    environment = dict(os.environ, ACCESS_CELLS=cell, ACCESS_OFFSET=str(offset), ACCESS_ORIENTATION=ODB[orient],
                       ACCESS_FOLDER=str(folder), ACCESS_LEF=str(lef_dir))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-python", str(ROOT / "flow" / "rowblock" / "access.py")],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    counts = {}
    for line in run.stdout.splitlines():
        if line.startswith("access "):
            _, _, pin, count = line.split()
            counts[pin] = int(count)
    if not counts:
        raise RuntimeError(f"the access probe printed no count for {cell}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return counts


def test_placer_leaves_a_site_before_a_cell_without_access():
    nand = placer.Macro("osh_nand2", 1920, 3780)
    assert placer.pack(1, [("XN1", nand, "N")]) == [2]
    assert placer.pack(0, [("XN1", nand, "N"), ("XN2", nand, "N")]) == [0, 4]
    assert placer.pack(2, [("XN1", nand, "FN")]) == [3]
    assert placer.pack(2, [("XN1", nand, "N")]) == [2]


# A user's flow places a row cell at any offset and in every flip, and there OpenROAD stops with DRT-0085.
@pytest.mark.xfail(strict=True, reason="listed miss: osh_tlce has no access pattern in a flipped row at offset 6, or "
                                       "flipped and mirrored at offset 5")
@pytest.mark.parametrize("orient, offset", [("FS", 6), ("S", 5)])
def test_tlce_has_access_in_every_flip(tmp_path, orient, offset):
    assert min(access(tmp_path, "osh_tlce", orient, offset, BUILT / "lef").values()) > 0


@pytest.mark.xfail(strict=True, reason="listed miss: osh_nand2 has no access pattern at offset 1, or mirrored at "
                                       "offset 2")
@pytest.mark.parametrize("orient, offset", [("N", 1), ("FN", 2)])
def test_nand2_has_access_at_every_offset(tmp_path, orient, offset):
    assert min(access(tmp_path, "osh_nand2", orient, offset, BUILT / "parts" / "lef").values()) > 0
