import re
from pathlib import Path

import pytest

from vibrad import spice

CIRCUITS = spice.ROOT / "circuits"
ALLOWED = {"n", "r", "c", "x"}
JUNCTION = ("asej", "adej", "psej", "pdej")


def statements(path):
    """Netlist statements with continuation lines joined and comments dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def elements(path):
    return [s for s in statements(path) if not s.startswith(".")]


def foreign_elements(path):
    """Elements other than kit devices, resistors, capacitors and instances."""
    return [line for line in elements(path) if line[0].lower() not in ALLOWED]


@pytest.mark.parametrize("cell", spice.LEAF_CELLS + spice.PARENT_CELLS)
def test_only_devices_passives_and_instances(cell):
    assert foreign_elements(CIRCUITS / f"{cell}.sp") == [], cell


@pytest.mark.parametrize("cell", spice.LEAF_CELLS)
def test_one_subcircuit_named_as_its_file(cell):
    heads = [s for s in statements(CIRCUITS / f"{cell}.sp") if s.lower().startswith(".subckt")]
    assert len(heads) == 1
    assert heads[0].split()[1] == cell


@pytest.mark.parametrize("cell", spice.LEAF_CELLS)
def test_devices_carry_junctions_and_kit_models(cell):
    for line in elements(CIRCUITS / f"{cell}.sp"):
        if line[0].lower() != "n":
            continue
        words = line.lower().split()
        assert re.fullmatch(r"[np]mos_(lvt|rvt|slvt)", words[5]), line
        for key in JUNCTION:
            assert re.search(rf"\b{key}=", line.lower()), f"{cell}: {key} missing in {line}"
        assert "l=20n" in words, line


@pytest.mark.parametrize("cell", spice.LEAF_CELLS)
def test_passives_scale_with_the_corner(cell):
    for line in elements(CIRCUITS / f"{cell}.sp"):
        kind = line[0].lower()
        if kind == "r":
            assert "res_scale" in line, line
        elif kind == "c":
            assert "cap_scale" in line, line


@pytest.mark.parametrize("cell", ["preamp", "cml_latch", "cml2cmos"])
def test_comparator_wire_follows_wire_cmp(cell):
    wires = [s for s in elements(CIRCUITS / f"{cell}.sp") if "0.15f" in s]
    assert wires and all("wire_cmp" in s for s in wires)


def test_checker_refuses_a_behavioural_source_and_an_ideal_switch(tmp_path):
    planted = tmp_path / "bad.sp"
    planted.write_text(".subckt bad a b vdd vss\n* comment\nb1 a vss v = v(b)\nR1 a b {1k*res_scale}\n"
                       "s1 a b vdd vss sw $ ideal\n+ off\nX1 a b inv\n.ends\n")
    assert [line.split()[0] for line in foreign_elements(planted)] == ["b1", "s1"]


def test_checker_passes_a_clean_cell(tmp_path):
    planted = tmp_path / "good.sp"
    planted.write_text(".subckt good a b vdd vss\nR1 a b {1k*res_scale}\nC1 a vss {1f*cap_scale}\n.ends\n")
    assert foreign_elements(planted) == []
