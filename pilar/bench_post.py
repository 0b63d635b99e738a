import os
import re
from pathlib import Path

# A plain decimal or exponent number as ngspice prints it; nan, inf and units are refused.
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.IGNORECASE)


def run_folder(given, error):
    """The run's folder: given, or the sign-off's SIGNOFF_DIR; error is raised with neither."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("no run folder named and SIGNOFF_DIR is not set")
    return Path(folder)


def emit(tool, notes, figures):
    """Notes as plain lines and figures as the 'name = number' lines that the sign-off reads."""
    for note in notes:
        print(f"{tool}: {note}")
    for name, value in figures:
        print(f"{name} = {value:.6e}")
