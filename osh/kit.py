import os
from pathlib import Path

# gds layers of ihp-sg13g2, as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# the kit's row, in nm
SITE = "CoreSite"
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_HALF = 220
TRACK_Y = 420

# row edges taken from the kit's cells, in nm
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_TOP = 3600
PSD_BOTTOM = 1760
PSD_OVERHANG = 70
TIE_HALF = 150
TIE_PSD_HALF = 180

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH = 130


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"the kit ihp-sg13g2 is not under PDK_ROOT ({root})")
    return kit


def stdcell_lef() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def stdcell_gds() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def models_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def osdi_files() -> list:
    found = sorted((pdk_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not found:
        raise RuntimeError("the kit has no compiled device models under libs.tech/ngspice/osdi")
    return found

