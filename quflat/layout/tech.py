"""SG13G2 row template and drawing rules, in database units of 1 nm."""

import os
from pathlib import Path

DBU = 0.001

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

# row template, read from sg13g2_inv_1 and sg13g2_nand2_1
ROW_HEIGHT = 3780
SITE_WIDTH = 480
SITE_NAME = "CoreSite"
RAIL_WIDTH = 440
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_PMOS_BOTTOM = 1760
PSD_PMOS_TOP = 3600
PSD_TIE_HALF = 180
PSD_OVERHANG = 70
TIE_HALF = 150
TIE_CONTACT_PITCH = 480
TIE_CONTACT_OFFSET = 160

# drawing rules of the kit's DRC deck
CONT_SIZE = 160
CONT_SPACE = 180
CONT_ACTIV_ENCLOSURE = 70
CONT_POLY_ENCLOSURE = 70
METAL1_WIDTH = 160
METAL1_SPACE = 180
METAL1_CONT_ENCLOSURE = 50
METAL1_MIN_AREA = 90000
VIA1_SIZE = 190
VIA1_SPACE = 220
VIA1_ENCLOSURE = 10
VIA1_END_ENCLOSURE = 50
METAL2_WIDTH = 200
METAL2_SPACE = 210
METAL2_VIA1_ENCLOSURE = 5
METAL2_MIN_AREA = 144000
POLY_WIDTH = 130
POLY_SPACE = 180
POLY_ACTIV_SPACE = 70
POLY_ENDCAP = 180
ACTIV_SPACE = 210
ACTIV_WIDTH_MIN = 150

# devices
GATE_LENGTH = 0.13
NMOS_WIDTH_MIN = 0.15
PMOS_WIDTH_MIN = 0.15
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} has no {KIT} folder")
    return path


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise KitError(f"no Magic start-up file at {path}")
    return path


def stdcell_gds():
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not path.is_file():
        raise KitError(f"no standard-cell GDS at {path}")
    return path


def tech_lef():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

