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
    tlce = placer.Macro("osh_tlce", 11520, 3780)
    assert placer.pack(5, [("XT1", tlce, "S")]) == [6]
    assert placer.pack(6, [("XT1", tlce, "FS")]) == [7]
    assert placer.pack(6, [("XT1", tlce, "S")]) == [6]
    assert placer.pack(5, [("XT1", tlce, "FN"), ("XT2", tlce, "S")]) == [5, 29]
    assert placer.pack(4, [("XT1", tlce, "N"), ("XT2", tlce, "S")]) == [4, 28]


# A user's flow places a row cell at any offset and in every flip, and there OpenROAD stops with DRT-0085.
@pytest.mark.xfail(strict=True, reason="listed miss: osh_tlce has no access pattern in a flipped row at offset 6, or "
                                       "flipped and mirrored at offset 5")
@pytest.mark.parametrize("orient, offset", [("FS", 6), ("S", 5)])
def test_tlce_has_access_in_every_flip(tmp_path, orient, offset):
    assert min(access(tmp_path, "osh_tlce", orient, offset, BUILT / "lef").values()) > 0


# a nand gate whose pins A and B held their landings side by side had no pattern at offset 1, or mirrored at 2
@pytest.mark.parametrize("orient, offset", [("N", 1), ("FN", 2)])
def test_nand2_has_access_where_its_landings_once_clashed(tmp_path, orient, offset):
    assert min(access(tmp_path, "osh_nand2", orient, offset, BUILT / "parts" / "lef").values()) > 0
