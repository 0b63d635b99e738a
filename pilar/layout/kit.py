import json
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(RuntimeError):
    pass


def klayout_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not root.is_dir():
        raise KitError(f"no IHP SG13G2 KLayout set-up at {root} (set PDK_ROOT)")
    return root


def drc_rules():
    path = klayout_root() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def technology():
    if not db.Technology.has_technology(TECHNOLOGY):
        tech = db.Technology.create_technology(TECHNOLOGY)
        tech.load(str(klayout_root() / "tech" / "sg13g2.lyt"))
    return db.Technology.technology_by_name(TECHNOLOGY)


def library():
    names = db.Library.library_names()
    if LIBRARY not in names:
        python = klayout_root() / "python"
        for path in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(path) not in sys.path:
                sys.path.append(str(path))

        # The library warns for each PCell module when psutil is missing. It uses
        # psutil only to pick #ifdef branches, and nmos and pmos have none.
        # It also writes each preprocessed module to a fixed name in the temporary folder and
        # deletes it after the import, so two layout builds at once delete each other's files
        # (two planted faults of the sign-off build in parallel). Each import gets its own folder.
        verbosity, shared = tl.Logger.verbosity, tempfile.tempdir
        tl.Logger.set_verbosity(-1)
        try:
            with tempfile.TemporaryDirectory(prefix="pilar-pycells-") as private:
                tempfile.tempdir = private
                import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
            tl.Logger.set_verbosity(verbosity)
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the PCell library {LIBRARY} did not register")
    return library
