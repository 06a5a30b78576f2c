import os
import subprocess
from pathlib import Path

import pytest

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


# A user's flow places a row cell at any offset and in every flip. At these placements OpenROAD once stopped
# with DRT-0085, since two landings on neighbouring site lines stood at one height: D and E of osh_tlce, and A and
# B of osh_nand2.
@pytest.mark.parametrize("cell, orient, offset, folder", [
    ("osh_tlce", "FS", 6, "lef"), ("osh_tlce", "S", 5, "lef"),
    ("osh_nand2", "N", 1, "parts/lef"), ("osh_nand2", "FN", 2, "parts/lef"),
])
def test_access_where_two_landings_once_clashed(tmp_path, cell, orient, offset, folder):
    assert min(access(tmp_path, cell, orient, offset, BUILT / folder).values()) > 0
