import re
from pathlib import Path

import numpy as np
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


@pytest.mark.parametrize("cell", ["preamp", "cml_master", "cml_latch", "cml2cmos"])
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


# DC COUPLING OF THE PADS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def resistance(word):
    """Resistor value at res_scale 1, from a literal or a {value*res_scale} expression."""
    text = word.strip("{}").lower().replace("*res_scale", "")
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text)
    if not found:
        raise ValueError(f"resistor value {word} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def subcircuit(path):
    """Ports and element statements of a file's one subcircuit."""
    lines = statements(path)
    head = next(s for s in lines if s.lower().startswith(".subckt"))
    ports = [w for w in head.split()[2:] if "=" not in w and w.lower() != "params:"]
    return ports, elements(path)


def front_network(folder):
    """Resistors and devices of the slice's rx_term and ctle instances, on the slice's nets.

    Returns the resistors as (node, node, ohms), the devices as (cell, drain, gate, source), the
    slice's nets that the two blocks share with other blocks, and each block's port map.
    """
    _, slice_lines = subcircuit(Path(folder) / "slice.sp")
    resistors, devices, inside, shared, maps = [], [], set(), set(), {}
    for line in slice_lines:
        words = [w for w in line.split() if "=" not in w]
        name, cell, nets = words[0], words[-1], words[1:-1]
        if cell not in ("rx_term", "ctle"):
            shared.update(nets)
            continue
        ports, body = subcircuit(Path(folder) / f"{cell}.sp")
        mapping = dict(zip(ports, nets))
        maps[cell] = mapping
        inside.update(nets)

        def node(local):
            return mapping.get(local, f"{name}.{local}")

        for element in body:
            parts = element.split()
            if parts[0][0].lower() == "r":
                resistors.append((node(parts[1]), node(parts[2]), resistance(parts[3])))
            elif parts[0][0].lower() == "n":
                devices.append((cell, node(parts[1]), node(parts[2]), node(parts[3])))
            elif parts[0][0].lower() == "x":
                raise ValueError(f"{cell} holds an instance, {parts[0]}, which the check cannot follow")
    return resistors, devices, shared & inside, maps


def dc_transfer(resistors, fixed, watched):
    """DC level of each watched node through the resistors, capacitors open, with the fixed nodes
    held at their levels. A watched node with no resistive path to a fixed node is None."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} | set(watched))
    free = [n for n in nodes if n not in fixed]
    index = {n: i for i, n in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    drive = np.zeros(len(free))
    for a, b, ohms in resistors:
        for near, far in ((a, b), (b, a)):
            if near in index:
                matrix[index[near], index[near]] += 1 / ohms
                if far in index:
                    matrix[index[near], index[far]] -= 1 / ohms
                else:
                    drive[index[near]] += fixed[far] / ohms

    # nodes joined to no fixed node float, and the rest solve as a grounded network
    reached = set(fixed)
    grown = True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in reached) != (b in reached):
                reached.update((a, b))
                grown = True
    solved = [n for n in free if n in reached]
    levels = dict(fixed)
    if solved:
        rows = [index[n] for n in solved]
        values = np.linalg.solve(matrix[np.ix_(rows, rows)], drive[rows])
        levels.update(zip(solved, values))
    return {n: levels.get(n) for n in watched}


def pads_to_input_pair(folder):
    """DC gain from each pad alone to its own gate of the CTLE's input pair, rxp first.

    The input pair is the two CTLE devices whose drains are its outputs, and the gate that drives
    the negative output is rxp's. One pad is driven at 1 V, the other held at 0, as is every net
    that the two blocks share with another block of the slice. A gate that floats gives None.
    """
    resistors, devices, shared, maps = front_network(folder)
    outp, outn = maps["ctle"]["outp"], maps["ctle"]["outn"]
    pair = {drain: gate for cell, drain, gate, _ in devices if cell == "ctle" and drain in (outp, outn)}
    if set(pair) != {outp, outn}:
        raise ValueError("the CTLE has no device with its drain on each output")
    gains = []
    for pad, gate in (("rxp", pair[outn]), ("rxn", pair[outp])):
        fixed = {net: 0.0 for net in shared}
        fixed.update(rxp=0.0, rxn=0.0)
        fixed[pad] = 1.0
        gains.append(dc_transfer(resistors, fixed, [gate])[gate])
    return gains


def coupling_failures(folder):
    """Gates of the CTLE's input pair that do not follow their pads at DC through the termination's
    divider of one half."""
    return [f"{pad}: DC gain {gain}" for pad, gain in zip(("rxp", "rxn"), pads_to_input_pair(folder))
            if gain is None or abs(gain - 0.5) > 1e-3]


def planted(tmp_path, cell, old, new):
    """A copy of the circuits with one statement of a cell replaced."""
    for path in CIRCUITS.glob("*.sp"):
        (tmp_path / path.name).write_text(path.read_text())
    text = (tmp_path / f"{cell}.sp").read_text()
    assert old in text
    (tmp_path / f"{cell}.sp").write_text(text.replace(old, new))
    return tmp_path


# The CTLE senses its input common mode through 20 kohm across its gates, which moves each
# gain about 3e-4 below one half, so the gains are compared to the checker's own 1e-3.
GAIN = 1e-3


def test_pads_reach_the_ctle_gates_at_dc():
    # each 50 ohm arm is split in half, so the gates carry half the pads' swing
    assert pads_to_input_pair(CIRCUITS) == pytest.approx([0.5, 0.5], abs=GAIN)
    assert coupling_failures(CIRCUITS) == []


def test_a_series_capacitor_after_the_pad_fails(tmp_path):
    folder = planted(tmp_path, "rx_term", "Rpadp padp tapp {25*res_scale}",
                     "Cacp padp acp {100n*cap_scale}\nRpadp acp tapp {25*res_scale}")
    assert pads_to_input_pair(folder) == pytest.approx([0.0, 0.5], abs=GAIN)
    assert coupling_failures(folder) == ["rxp: DC gain 0.0"]


def test_ac_coupling_biased_from_the_centre_tap_fails(tmp_path):
    folder = planted(tmp_path, "rx_term", "Rpadn padn tapn {25*res_scale}",
                     "Cacn padn acn {100n*cap_scale}\nRacn acn vcm_in {1meg*res_scale}\n"
                     "Rpadn acn tapn {25*res_scale}")
    assert pads_to_input_pair(folder) == pytest.approx([0.5, 0.0], abs=GAIN)
    assert len(coupling_failures(folder)) == 1


def test_a_series_capacitor_at_the_ctle_gate_fails(tmp_path):
    folder = planted(tmp_path, "ctle", "Ninp outn inp sp vss",
                     "Cacg inp gp {1p*cap_scale}\nNinp outn gp sp vss")
    assert pads_to_input_pair(folder)[0] is None
    assert len(coupling_failures(folder)) == 1


def test_swapped_pads_fail(tmp_path):
    folder = planted(tmp_path, "slice", "xterm rxp rxn tapp tapn", "xterm rxn rxp tapp tapn")
    assert pads_to_input_pair(folder) == pytest.approx([0.0, 0.0], abs=GAIN)
    assert len(coupling_failures(folder)) == 2
