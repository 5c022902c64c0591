import pytest

from decks import ROOT, core_include
from waves import MeasureError


def test_the_schematic_cells_take_the_core_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt limiter IN LOP LON IB VDD VSS\n.ends limiter\n")
    assert core_include(netlist) == f".include {ROOT}/spice/det_core.spice"


def test_the_drawn_core_is_not_included_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT det_core TAP TEST SEL EN IB VREFP VREFN OUTP OUTN VDD VSS\n.ends\n")
    assert core_include(netlist) == ""


def test_a_cell_named_like_the_core_is_not_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt det_core_replica A B\n.ends\n")
    assert core_include(netlist).endswith("spice/det_core.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        core_include(tmp_path / "absent.spice")
