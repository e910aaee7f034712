# ==============================================================================
# test_cell.py : bitcell reader and open-loop copies
# ==============================================================================

import os

import pytest

from holdfail import cell as cellmod

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "holdfail")


def project_cell():
    with open(os.path.join(ROOT, "cells", "awahold_cell.spice")) as handle:
        return cellmod.read_cell(handle.read())


def test_project_cell_halves():
    cell = project_cell()
    assert (cell.q, cell.qb) == ("q", "qb")
    assert sorted(d.name for d in cell.left) == ["xpdl", "xpul"]
    assert sorted(d.name for d in cell.right) == ["xpdr", "xpur"]
    assert sorted(d.name for d in cell.access) == ["xpgl", "xpgr"]
    assert cell.half_of(cell.access[0]) in ("q", "qb")


def test_storage_node_follows_the_bitline():
    # BL is wired to the node named QB here, so that node is Q for the calculator
    text = open(os.path.join(ROOT, "cells", "awahold_cell.spice")).read()
    swapped = text.replace("XPGL BL  WL Q ", "XPGL BL  WL QB").replace("XPGR BLB WL QB ", "XPGR BLB WL Q  ")
    cell = cellmod.read_cell(swapped)
    assert (cell.q, cell.qb) == ("qb", "q")


def test_open_copy_cuts_the_loop():
    cell = project_cell()
    bias = {"bl": "rail", "blb": "rail", "wl": "0", "vdda": "rail", "vssa": "lift", "vss": "0"}
    lines = cellmod.open_copy(cell, "t", bias, {"xpdl": 0.01}, {"xpur": (4e-9, 0.0, 1.0)})
    text = "\n".join(lines)
    assert "vxpdl_t gxpdl_t drive 0.01" in text
    assert "vxpgl_t gxpgl_t 0 0" in text
    # pull-down source on the array ground, body on VSS
    assert "xpdl_t q_t gxpdl_t lift 0 sg13_lv_nmos" in text
    assert "xpgl_t rail gxpgl_t q_t 0 sg13_lv_nmos" in text
    assert "w=1.54e-07" in text
    assert " q " not in text and " qb " not in text
    assert cellmod.outputs(cell, "t") == ("q_t", "qb_t")


@pytest.mark.parametrize("text, word", [
    ("* nothing here\n", "not found"),
    (".subckt awahold_cell BL BLB WL VDDA VSSA VSS\nXPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u\n", "no .ends"),
    (".subckt awahold_cell BL WL VDDA VSS\n.ends\n", "ports"),
    (".subckt awahold_cell BL BLB WL VDDA VSS\n.ends\n", "ports"),
])
def test_garbled_netlist_fails(text, word):
    with pytest.raises(cellmod.NetlistError, match=word):
        cellmod.read_cell(text)


@pytest.mark.parametrize("name", ["three_storage_nodes.spice", "cell_with_resistor.spice"])
def test_unhandled_cells_fail(name):
    with open(os.path.join(CASES, name)) as handle:
        with pytest.raises(cellmod.NetlistError):
            cellmod.read_cell(handle.read())


@pytest.mark.parametrize("text, value", [("0.30u", 3e-7), ("1meg", 1e6), ("2n", 2e-9), ("1.5e-6", 1.5e-6), ("3", 3.0)])
def test_spice_number(text, value):
    assert cellmod.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_garble():
    with pytest.raises(cellmod.NetlistError):
        cellmod.spice_number("0.3.u")
