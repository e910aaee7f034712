# ==============================================================================
# test_bench.py : the bench entry point, one real sweep
# ==============================================================================

import os
import re

import pytest

from holdfail import bench

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def prepare(tmp_path, monkeypatch, section="mos_tt", vret="0.5"):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {MODELS}/cornerMOSlv.lib {section}\n.lib {MODELS}/cornerMOShv.lib {section}\n"
                      f".lib {MODELS}/cornerRES.lib res_typ\n.lib {MODELS}/cornerCAP.lib cap_typ\n"
                      f".temp 25\n.param vdd=1.2\n.param vret={vret}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(open(os.path.join(ROOT, "cells", f"{name}.spice")).read()
                               for name in ("awahold_cell", "awahold_header")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VRET", vret)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return {k: float(v) for k, v in found.items()}


def test_real_sweep_at_typical(tmp_path, monkeypatch, capsys):
    prepare(tmp_path, monkeypatch)
    assert bench.main() == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"pfail_ppm", "pfail_closed_ppm", "snm_mv", "sigma_dv_mv", "vssa_mv", "i_cell_na"}
    assert 40.0 < printed["vssa_mv"] < 100.0
    assert 100.0 < printed["snm_mv"] < 250.0
    assert 7.0 < printed["sigma_dv_mv"] < 20.0
    assert 0.0 < printed["pfail_ppm"] < 1e-6
    assert 0.0 < printed["pfail_closed_ppm"] < 1e-6
    assert (tmp_path / "holdfail.txt").is_file()


def test_simulation_failure_exits_nonzero(tmp_path, monkeypatch, capsys):
    prepare(tmp_path, monkeypatch, section="mos_nokit")
    assert bench.main() == bench.EXIT_SIMULATION
    assert "pfail_ppm" not in capsys.readouterr().out


@pytest.mark.parametrize("key, value", [
    ("SIGNOFF_VRET", "half a volt"),
    ("SIGNOFF_VRET", "7"),
    ("SIGNOFF_VRET", ""),
    ("SIGNOFF_VDD", "1.2 V"),
    ("SIGNOFF_VDD", ""),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice"),
    ("SIGNOFF_NETLIST", os.path.join(ROOT, "cells", "awahold_cell.spice")),
    ("SIGNOFF_DIR", "/nonexistent"),
    ("SIGNOFF_NETLIST", os.path.join(ROOT, "tests", "cases", "holdfail", "cell_with_resistor.spice")),
])
def test_garbled_input_exits_nonzero(tmp_path, monkeypatch, capsys, key, value):
    prepare(tmp_path, monkeypatch)
    monkeypatch.setenv(key, value)
    assert bench.main() == bench.EXIT_INPUT
    assert "pfail_ppm" not in capsys.readouterr().out
