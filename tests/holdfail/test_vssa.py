# ==============================================================================
# test_vssa.py : array ground level from two sweeps
# ==============================================================================

import math
import os

import numpy as np
import pytest

from holdfail import vssa

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


# ------------------------------------------------------------------------------
# Intersection
# ------------------------------------------------------------------------------

def test_straight_lines_known_answer():
    # array 100 - 500 V nA, clamp 300 V nA: they meet at 0.125 V
    level = np.linspace(0.0, 0.3, 31)
    assert vssa.intersect(level, 100 - 500 * level, 300 * level) == pytest.approx(0.125, abs=1e-9)


def test_exponentials_known_answer():
    # 256 cells of 0.6 nA e^(-v/0.1) against a diode of 4 nA e^(v/0.04):
    # e^(v (1/0.1 + 1/0.04)) = 256 * 0.6 / 4, v = ln(38.4) / 35
    level = np.linspace(0.0, 0.3, 601)
    array = 256 * 0.6 * np.exp(-level / 0.1)
    clamp = 4.0 * np.exp(level / 0.04)
    expected = math.log(38.4) / 35.0
    assert expected == pytest.approx(0.1042, abs=1e-4)
    assert vssa.intersect(level, array, clamp) == pytest.approx(expected, abs=2e-4)


def test_grid_in_either_order():
    level = np.linspace(0.0, 0.3, 31)
    array, clamp = 100 - 500 * level, 300 * level
    forward = vssa.intersect(level, array, clamp)
    backward = vssa.intersect(level[::-1], array[::-1], clamp[::-1])
    assert forward == pytest.approx(backward, abs=1e-12)


def test_roles_swapped_fail():
    # the clamp above the array at the bottom is the unstable crossing
    level = np.linspace(0.0, 0.3, 31)
    with pytest.raises(vssa.LevelError, match="unstable"):
        vssa.intersect(level, 300 * level, 100 - 500 * level)


@pytest.mark.parametrize("case", ["nan", "length", "short", "repeat", "none", "two"])
def test_garbled_sweeps_fail(case):
    level = np.linspace(0.0, 0.3, 31)
    array, clamp = 100 - 500 * level, 300 * level
    if case == "nan":
        array = array.copy()
        array[4] = math.nan
    elif case == "length":
        clamp = clamp[:-1]
    elif case == "short":
        level, array, clamp = level[:2], array[:2], clamp[:2]
    elif case == "repeat":
        level = level.copy()
        level[5] = level[4]
    elif case == "none":
        clamp = clamp + 1000.0
    elif case == "two":
        # a clamp that dips back under the array: two stable crossings
        clamp = np.where(level > 0.2, clamp - 200.0, clamp)
    with pytest.raises(vssa.LevelError):
        vssa.intersect(level, array, clamp)


# ------------------------------------------------------------------------------
# Netlists and tables
# ------------------------------------------------------------------------------

def test_header_ports_read_from_the_project():
    text = open(os.path.join(ROOT, "cells", "awahold_header.spice")).read()
    ports = vssa.subckt_ports(text, "awahold_header")
    assert ports == ["vdd", "vret", "vdda", "vssa", "rvdd", "retv", "retr", "vss"]
    deck, vectors = vssa.header_deck(ports, ["models.lib"], 1.32, 0.5)
    assert "xhdr supply rail rail lift replica supply 0 0 awahold_header" in deck
    assert vectors == ["i(vlift)"]


def test_header_with_unknown_port_fails():
    text = ".subckt awahold_header VDD VRET VDDA VSSA SPARE RETV RETR VSS\n.ends\n"
    with pytest.raises(vssa.LevelError, match="spare"):
        vssa.header_deck(vssa.subckt_ports(text, "awahold_header"), [], 1.2, 0.5)


def test_missing_header_fails():
    with pytest.raises(vssa.LevelError, match="found 0 times"):
        vssa.subckt_ports(".subckt awahold_cell BL BLB WL VDDA VSSA VSS\n.ends\n", "awahold_header")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "header_sweep.dat"
    path.write_text("v-sweep i(vlift)\n0 1e-9\n0.002 x\n0.004 3e-9\n")
    with pytest.raises(vssa.LevelError):
        vssa.read_columns(str(path), ["i(vlift)"])
    with pytest.raises(vssa.LevelError, match="no sweep data"):
        vssa.read_columns(str(tmp_path / "absent.dat"), ["i(vlift)"])
    path.write_text("v-sweep i(vother)\n0 1\n1 2\n2 3\n")
    with pytest.raises(vssa.LevelError, match="columns"):
        vssa.read_columns(str(path), ["i(vlift)"])
