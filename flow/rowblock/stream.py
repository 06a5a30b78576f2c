import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from osh import block, kit  # noqa: E402

# the project's cells from build/gds, and the kit's from its library
platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
lefs = [platform / "lef" / "sg13g2_stdcell.lef"] + sorted((ROOT / "build" / "lef").glob("osh_*.lef"))
gds = {path.stem: path for path in sorted((ROOT / "build" / "gds").glob("osh_*.gds"))}
out = ROOT / "build" / "block" / "6_final.gds"
try:
    block.stream(ROOT / "build" / "block" / "6_final.def", lefs, gds, {}, out, kit.stdcell_gds())
except (block.BlockError, RuntimeError) as error:
    print(f"error: {error}")
    sys.exit(1)
print(f"wrote {out.relative_to(ROOT)}")
