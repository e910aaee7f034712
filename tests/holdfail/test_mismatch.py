# ==============================================================================
# test_mismatch.py : kit mismatch figures and input-offset sigma
# ==============================================================================

import math
import os

import numpy as np
import pytest

from holdfail import cell as cellmod
from holdfail import mismatch

from synthetic import logistic

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cases", "holdfail")
TYPED = os.path.join(CASES, "moslv_mismatch.lib")
CELL = """
.subckt awahold_cell BL BLB WL VDDA VSSA VSS
XPUL Q   QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.70u
XPDL Q   QB VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u
XPUR QB  Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.70u
XPDR QB  Q  VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u
XPGL BL  WL Q    VSS  sg13_lv_nmos w=0.20u l=0.13u
XPGR BLB WL QB   VSS  sg13_lv_nmos w=0.20u l=0.13u
.ends awahold_cell
"""


def test_typed_figures():
    constants = mismatch.kit_constants(TYPED)
    assert constants["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "w": 4e-9, "l": 2e-9}
    assert constants["pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "w": 4e-9, "l": 2e-9}


def test_kit_agrees_with_the_typed_figures():
    assert mismatch.kit_constants() == mismatch.kit_constants(TYPED)


def test_device_sigmas():
    constants = mismatch.kit_constants(TYPED)
    cell = cellmod.read_cell(CELL)
    by_name = {d.name: mismatch.device_sigmas(d, constants) for d in cell.devices}
    assert by_name["xpdl"]["delvto"] == pytest.approx(0.0039 / math.sqrt(0.30 * 0.13))
    assert by_name["xpul"]["delvto"] == pytest.approx(0.0022 / math.sqrt(0.15 * 0.70))
    assert by_name["xpgr"]["factuo"] == pytest.approx(0.005 / math.sqrt(0.20 * 0.13))
    assert by_name["xpur"]["l"] == 2e-9


@pytest.mark.parametrize("broken", ["missing", "twice", "file"])
def test_garbled_kit_file_fails(tmp_path, broken):
    text = open(TYPED).read()
    path = tmp_path / "mismatch.lib"
    if broken == "missing":
        path.write_text(text.replace(".param sg13g2_lv_pmos_dl_mm", "* "))
    elif broken == "twice":
        path.write_text(text + ".param sg13g2_lv_nmos_dw_mm = 5e-9\n")
    else:
        path = tmp_path / "absent.lib"
    with pytest.raises(mismatch.MismatchError):
        mismatch.kit_constants(str(path))


# ------------------------------------------------------------------------------
# Input offset from perturbed curves
# ------------------------------------------------------------------------------

def shifted_columns(cell, table, drive, moves):
    """Every copy a logistic curve, moved along its input by MOVES[(device, parameter)]."""
    columns = {}
    trip, steepness = 0.5, 8.0
    for tag in ["n"] + [row[0] for row in table]:
        for node in (cell.q, cell.qb):
            columns[f"{node}_{tag}"] = logistic(drive, trip, steepness)
    for tag, device, parameter, _, sign, _, _ in table:
        node = cell.half_of(device)
        move = moves.get((device.name, parameter), 0.0) * sign
        columns[f"{node}_{tag}"] = logistic(drive - move, trip, steepness)
    return columns


def test_sigma_is_the_input_move_of_each_half():
    cell = cellmod.read_cell(CELL)
    table = mismatch.perturbations(cell, mismatch.kit_constants(TYPED))
    assert len(table) == 6 * 4 * 2
    drive = np.linspace(-0.5, 1.5, 801)
    moves = {("xpdl", "delvto"): 0.006, ("xpul", "delvto"): 0.008, ("xpdr", "w"): 0.003}
    sensitivity = mismatch.Sensitivity(cell, drive, shifted_columns(cell, table, drive, moves), table)
    left, right, terms, mean_left, mean_right = sensitivity.sigma()
    assert left == pytest.approx(0.010, rel=1e-3)       # not the smaller trip-point move
    assert right == pytest.approx(0.003, rel=1e-3)
    assert mean_left == pytest.approx(0.0, abs=1e-9)
    left, right, _, _, _ = sensitivity.sigma(0.2, 0.8)
    assert left == pytest.approx(0.010, rel=1e-3)
    assert right == pytest.approx(0.003, rel=1e-3)
    assert ("xpdr", "w", pytest.approx(0.003, rel=1e-3)) in terms


def test_uneven_moves_give_a_mean():
    cell = cellmod.read_cell(CELL)
    table = mismatch.perturbations(cell, mismatch.kit_constants(TYPED))
    drive = np.linspace(-0.5, 1.5, 801)
    columns = shifted_columns(cell, table, drive, {})
    for tag, device, parameter, _, sign, _, _ in table:
        if (device.name, parameter) == ("xpur", "delvto"):
            move = 0.010 if sign > 0 else 0.004           # both moves go right
            columns[f"{cell.qb}_{tag}"] = logistic(drive - move, 0.5, 8.0)
    left, right, _, mean_left, mean_right = mismatch.Sensitivity(cell, drive, columns, table).sigma()
    assert right == pytest.approx(0.003, rel=1e-3)
    assert mean_right == pytest.approx(0.007, rel=1e-3)
    assert left == 0.0 and mean_left == pytest.approx(0.0, abs=1e-9)


def test_sigma_fails_where_a_curve_misses_the_level():
    cell = cellmod.read_cell(CELL)
    table = mismatch.perturbations(cell, mismatch.kit_constants(TYPED))
    drive = np.linspace(-0.5, 1.5, 801)
    sensitivity = mismatch.Sensitivity(cell, drive, shifted_columns(cell, table, drive, {}), table)
    with pytest.raises(mismatch.MismatchError):
        sensitivity.sigma(1.2, None)
