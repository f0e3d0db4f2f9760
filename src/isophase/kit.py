"""Kit layers, layout rules and PCells."""
from __future__ import annotations

import os
import shutil
import sys
import tempfile
from pathlib import Path

# Kit layer map, (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "Recog.diode": (99, 31),
    "prBoundary": (189, 4),
}

# Layout rules drawn to (um), values and names of the SG13G2 Layout Rules
DR = {
    "Act.a": 0.15,     # Activ width
    "Act.b": 0.21,     # Activ space
    "Gat.d": 0.07,     # GatPoly space to Activ
    "Gat.b": 0.18,     # GatPoly space
    "Cnt.a": 0.16,     # Cont size
    "Cnt.b": 0.18,     # Cont space
    "Cnt.c": 0.07,     # Activ enclosure of Cont
    "Cnt.d": 0.07,     # GatPoly enclosure of Cont
    "Cnt.e": 0.14,     # Cont on GatPoly space to Activ
    "M1.a": 0.16,      # Metal1 width
    "M1.b": 0.18,      # Metal1 space
    "M1.c1": 0.05,     # Metal1 end-of-line enclosure of Cont
    "M1.d": 0.09,      # Metal1 area (um2)
    "M1.e": 0.22,      # Metal1 space beside a line over 0.30 um wide, parallel run over 1.0 um
    "V1.a": 0.19,      # Via1 size
    "V1.c": 0.01,      # Metal1 enclosure of Via1
    "V1.c1": 0.05,     # Metal1 end-of-line enclosure of Via1
    "M2.a": 0.20,      # Metal2 width
    "M2.b": 0.21,      # Metal2 space
    "M2.c1": 0.05,     # Metal2 end-of-line enclosure of Via1
    "M2.c": 0.005,     # Metal2 enclosure of Via1
    "NW.c": 0.31,      # NWell enclosure of P+Activ
    "NW.e": 0.24,      # NWell enclosure of NWell tie (N+Activ)
    "NW.f": 0.24,      # NWell space to substrate tie (P+Activ)
    "pSD.c1": 0.03,    # pSD enclosure of substrate tie P+Activ
}

# Finger limits of the kit's nmos/pmos PCells, whose w is the total of ng equal fingers. A finger
# under fine_below that is no multiple of fine_grid comes out without contacts, and the PCell does
# not refuse it (signoff help drawn, Traps). A finger under Act.a is no device.
PCELL_FINGER = {
    "fine_below": 0.30,
    "fine_grid": 0.01,
}


class KitError(Exception):
    pass


def pdk_root() -> Path:
    """The kit folder, $PDK_ROOT/ihp-sg13g2."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit ihp-sg13g2 is needed under $PDK_ROOT")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise KitError(f"{p}: the kit ihp-sg13g2 is not there")
    return p


_loaded = False


def load_pcells():
    """Registers the kit's SG13_dev library (sg13g2_pycell_lib) in klayout.db and returns it."""
    global _loaded
    import klayout.db as db
    if not _loaded:
        # Kit PCell folders on sys.path
        base = pdk_root() / "libs.tech" / "klayout" / "python"
        for sub in (base, base / "pycell4klayout-api" / "source" / "python"):
            if not sub.is_dir():
                raise KitError(f"{sub}: kit PCell folder missing")
            if str(sub) not in sys.path:
                sys.path.insert(0, str(sub))

        # Import through a temp folder of this process's own. The kit's loader writes each
        # preprocessed PCell module to tempfile.gettempdir() under a fixed name and deletes it after
        # import, so two processes drawing at once race on one file (ptap1_code_pre.py went missing
        # in a parallel signoff build).
        old = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="isophase-pcells-")
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = old
        _loaded = True
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return lib
