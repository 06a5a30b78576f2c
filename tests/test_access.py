import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build"
sys.path.insert(0, str(ROOT / "flow" / "rowblock"))

import report  # noqa: E402

# orientations as OpenROAD's python names them
ODB = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}


# A user's flow places a row cell at any offset and in every flip. At these placements OpenROAD once stopped
# with DRT-0085, since two landings on neighbouring site lines stood at one height: D and E of osh_tlce, and A and
# B of osh_nand2.
@pytest.mark.parametrize("cell, orient, offset, folder", [
    ("osh_tlce", "FS", 6, "lef"), ("osh_tlce", "S", 5, "lef"),
    ("osh_nand2", "N", 1, "parts/lef"), ("osh_nand2", "FN", 2, "parts/lef"),
])
def test_access_where_two_landings_once_clashed(cell, orient, offset, folder):
    counts = report.probe([cell], ODB[orient], offset, ROOT, BUILT / folder)
    assert len(counts) > 1 and min(counts.values()) > 0
