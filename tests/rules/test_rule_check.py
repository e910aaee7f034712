# ==============================================================================
# test_rule_check.py : known answers of the own rule script
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "tools", "rule_check.py")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "rules"))

import make_cases  # noqa: E402

RULES = ["LU.b"] + [entry[0] for entry in make_cases.rule_check.WIDE_RULES]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("rule_cases"))
    make_cases.main(folder)
    return folder


def run(*words):
    done = subprocess.run([sys.executable, SCRIPT] + list(words),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.returncode, done.stdout


def counts_of(output):
    counts = dict((rule, int(number)) for rule, number in
                  re.findall(r"^  (\S+)\s+(\d+)$", output, re.MULTILINE))
    assert sorted(counts) == sorted(RULES), output
    return counts


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(make_cases.CASES))
def test_case(cases, name):
    _, status, expected = make_cases.CASES[name]
    code, output = run(os.path.join(cases, name + ".gds"))
    assert code == status, output
    counts = counts_of(output)
    for rule in RULES:
        assert counts[rule] == expected.get(rule, 0), (rule, output)
    assert len(re.findall(r"^(LU\.b|M\d\.[ef]|TM2\.bR) ", output, re.MULTILINE)) == sum(expected.values())


def test_place_and_space_printed(cases):
    _, output = run(os.path.join(cases, "m2_023_narrow_first.gds"))
    assert "M2.e Metal2 space 0.230 um" in output
    assert "(0.500, 0.000)-(0.730, 2.000)" in output


def test_klayout_entry(cases):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    done = subprocess.run([klayout, "-zz", "-r", SCRIPT, "-rd",
                           "gds=" + os.path.join(cases, "lub_21um.gds")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 1, done.stdout
    assert counts_of(done.stdout)["LU.b"] == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file(cases):
    code, output = run(os.path.join(cases, "no_such.gds"))
    assert code == 2
    assert "no GDS file" in output


def test_garbled_file(cases):
    code, output = run(os.path.join(cases, "garbled.gds"))
    assert code == 2
    assert "unreadable GDS" in output


def test_no_file_given():
    code, output = run()
    assert code == 2


def test_missing_layer_definition(cases, tmp_path):
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    with open(lyp) as handle:
        text = handle.read()
    stripped = tmp_path / "no_metal3.lyp"
    stripped.write_text(text.replace("<name>Metal3.drawing</name>", "<name>Metal3.unnamed</name>"))
    code, output = run(os.path.join(cases, "m2_025.gds"), str(stripped))
    assert code == 2
    assert "no layer definition for Metal3" in output


def test_garbled_layer_file(cases, tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties>")
    code, output = run(os.path.join(cases, "m2_025.gds"), str(garbled))
    assert code == 2
