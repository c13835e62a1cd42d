"""SG13G2 layers, rule values and the PCell library, as YAMP uses them."""

import json
import os
import sys
from functools import lru_cache

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001  # um per database unit

# LAYERS (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "prBoundary": (189, 0),
}

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIA_LAYERS = ("Via1", "Via2", "Via3")  # Via1 joins Metal1 and Metal2, and so on

# DEVICES
DEVICES = {
    # flavour: (PCell, model, L min um, W min um, supply V)
    "lv_nmos": ("nmos", "sg13_lv_nmos", 0.13, 0.15, 1.2),
    "lv_pmos": ("pmos", "sg13_lv_pmos", 0.13, 0.15, 1.2),
    "hv_nmos": ("nmosHV", "sg13_hv_nmos", 0.45, 0.30, 3.3),
    "hv_pmos": ("pmosHV", "sg13_hv_pmos", 0.40, 0.30, 3.3),
}


class KitError(ValueError):
    """A request the kit can't serve."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise KitError(f"PDK_ROOT={root!r} holds no {KIT} kit")
    return root


def klayout_path():
    return os.path.join(pdk_root(), KIT, "libs.tech", "klayout")


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; YAMP draws for {KIT}")
    return name


@lru_cache(maxsize=None)
def tech_params():
    path = os.path.join(klayout_path(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)["techParams"]
    except (OSError, KeyError, ValueError) as error:
        raise KitError(f"can't read the kit's rule values from {path}: {error}") from error


def rule(name):
    """A rule value in um from the kit's techParams, such as rule('Act_b')."""
    params = tech_params()
    if name not in params:
        raise KitError(f"rule {name!r} is not in the kit's techParams")
    return float(params[name])


def to_dbu(um):
    return int(round(um / DBU))


def load_library():
    """Register SG13_dev with klayout.db, under KLayout's own Python or a plain interpreter."""
    import klayout.db as db

    if db.Library.library_by_name(LIBRARY) is not None:
        return
    base = klayout_path()
    for folder in (os.path.join(base, "python"),
                   os.path.join(base, "python", "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.append(folder)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")


def layer(layout, name):
    """The layer index of a named kit layer in a layout."""
    import klayout.db as db

    if name not in LAYERS:
        raise KitError(f"unknown layer {name!r}")
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype))


# ROUTING GRID
# Every routing node lies on a multiple of PITCH in x and y. At 0.42 um two parallel
# 0.2 um wires on neighbouring tracks keep 0.22 um apart (Mn_b 0.21), and so do Via1 and Via2.
PITCH = 0.42
PITCH_DBU = 420
