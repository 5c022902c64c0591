"""Pieces shared by the command benches' decks."""

import re
from pathlib import Path

from waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def core_include(netlist):
    """The include line for the detector core, empty when the netlist already holds it (the drawn core)."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{netlist} is missing")
    if re.search(r"(?im)^\.subckt\s+det_core\s", path.read_text(errors="replace")):
        return ""
    return f".include {ROOT}/spice/det_core.spice"
