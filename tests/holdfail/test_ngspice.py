# ==============================================================================
# test_ngspice.py : sweep decks and result files
# ==============================================================================

import numpy as np
import pytest

from holdfail import ngspice

VECTORS = ["q_n", "qb_n"]


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(str(x) for x in row) + "\n")


def good_rows(count=50):
    drive = np.linspace(0.0, 0.5, count)
    return [(d, 0.5 - d, 0.5 - 0.9 * d) for d in drive]


def test_reads_named_columns(tmp_path):
    path = tmp_path / "sweep.dat"
    write(path, ["v-sweep", "v(q_n)", "v(qb_n)"], good_rows())
    drive, columns = ngspice.read_sweep(str(path), VECTORS, 50)
    assert drive[-1] == pytest.approx(0.5)
    assert columns["q_n"][-1] == pytest.approx(0.0)
    assert columns["qb_n"][-1] == pytest.approx(0.05)


@pytest.mark.parametrize("case", ["absent", "header", "order", "text", "nan", "short", "count", "falling", "ragged"])
def test_garbled_sweep_fails(tmp_path, case):
    path = tmp_path / "sweep.dat"
    header = ["v-sweep", "v(q_n)", "v(qb_n)"]
    rows = good_rows()
    points = 50
    if case == "header":
        header = header[:2]
    elif case == "order":
        header = ["v-sweep", "v(qb_n)", "v(q_n)"]
    elif case == "text":
        rows[10] = (0.1, "x", 0.2)
    elif case == "nan":
        rows[10] = (rows[10][0], float("nan"), 0.2)
    elif case == "short":
        rows = rows[:10]
        points = None
    elif case == "count":
        points = 51
    elif case == "falling":
        rows = rows[::-1]
    elif case == "ragged":
        rows[5] = rows[5][:2]
    if case != "absent":
        write(path, header, rows)
    with pytest.raises(ngspice.SweepError):
        ngspice.read_sweep(str(path), VECTORS, points)


def test_sweep_deck_names_its_vectors():
    deck = ngspice.sweep_deck("t", ["/h.spice"], ["vrail rail 0 0.5"], -0.5, 1.0, 0.01, VECTORS, "out.dat")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert ".include /h.spice" in lines
    assert "set wr_vecnames" in lines
    assert "dc vdrive -0.5 1 0.01" in lines
    assert "wrdata out.dat v(q_n) v(qb_n)" in lines


def test_spiceinit_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SweepError):
        ngspice.write_spiceinit(str(tmp_path))
