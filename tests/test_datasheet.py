import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


def load(root=CASE, **options):
    return datasheet.Run(root, "abc1234", folder=Path(root) / "run", **options)


def cells(lines, first):
    """Cells of the table line whose first cell is `first`."""
    for line in lines:
        parts = [part.strip() for part in line.strip("|").split("|")]
        if parts[0] == first:
            return parts
    raise AssertionError(f"no line {first}")


# ROWS
def test_each_value_lands_in_its_corner_and_a_miss_is_marked():
    run = load()
    lines = datasheet.section_rows(run)
    header = cells(lines, "Row")
    assert header[2:4] == ["tt", "ss_hot"]

    noise = cells(lines, "adc_noise")
    assert noise[1] == "at most 1.5 mV"
    assert noise[2:4] == ["**1.8**", "**2.6**"]
    assert noise[4] == "missed, pending"
    assert noise[5] == "noise, transistors, schematic"

    resolve = cells(lines, "comparator_resolve")
    assert resolve[2:4] == ["327.5", "362.9"]
    assert datasheet.within({"max": 1.5}, 1.5) and not datasheet.within({"max": 1.5}, 1.51)
    assert datasheet.within({"min": 0.25}, 0.25) and not datasheet.within({"min": 0.25}, 0.249)
    assert resolve[4] == "met"


def test_at_combinations_get_a_line_each_at_their_own_corners():
    lines = datasheet.section_rows(load())
    cold = cells(lines, "latch_swing (temp=-40)")
    hot = cells(lines, "latch_swing (temp=125)")
    assert cold[2:4] == ["855", ""]
    assert hot[2:4] == ["696", ""]
    wire = cells(lines, "prbs_wire2x (wire_cmp=2)")
    assert wire[2:4] == ["", "0"]


def test_a_stretch_row_below_its_minimum_is_missed():
    lines = datasheet.section_rows(load())
    timing = cells(lines, "timing_margin")
    assert timing[2:5] == ["**0.24**", "**0.22**", "missed (stretch)"]
    assert timing[5] == "model, model"


def test_a_description_with_a_bar_keeps_the_table_whole():
    assert datasheet.table(["Row"], [["largest |DNL|"]])[2] == "| largest \\|DNL\\| |"


# UNMET ROWS
def test_unmet_rows_give_the_worst_corner_in_either_order():
    run = load()
    lines = datasheet.section_unmet(run)
    noise = cells(lines, "adc_noise")
    assert noise[2].startswith("2.6 mV at ss_hot (1.8 to 2.6 over 2 runs, 2 outside)")
    assert noise[3] == "the preamp's noise sets it"
    assert cells(lines, "timing_margin")[2].startswith("0.22 UI at ss_hot")
    assert cells(lines, "ci-time")[1] == "the run is longer than planned"

    run.values[("adc_noise", "tt")], run.values[("adc_noise", "ss_hot")] = 2.6, 1.8
    run.values[("timing_margin", "tt")], run.values[("timing_margin", "ss_hot")] = 0.22, 0.24
    lines = datasheet.section_unmet(run)
    assert cells(lines, "adc_noise")[2].startswith("2.6 mV at tt")
    assert cells(lines, "timing_margin")[2].startswith("0.22 UI at tt")


# DOUBLED WIRE
def test_doubled_wire_change_is_the_doubled_figure_less_the_single():
    lines = datasheet.section_wire(load(allow_new=True))
    rows = [[part.strip() for part in line.strip("|").split("|")] for line in lines[2:]]
    by_key = {(row[0], row[1]): row[2:] for row in rows}
    assert by_key[("Comparator resolve, worst case (ps)", "tt")] == ["327.5", "330.6", "+3.1"]
    assert by_key[("Slave swing while it holds, least (mV)", "ss_hot")] == ["144.3", "155.6", "+11.3"]
    assert by_key[("Model margin at 1e-12 (mV)", "ss_hot")] == ["66.96", "65.49", "-1.47"]
    assert by_key[("Lane held-voltage margin (mV)", "ss_hot")] == ["107.72", "108.37", "+0.65"]
    assert by_key[("Lane's least decision overdrive (mV)", "ss_hot")] == ["3.10", datasheet.NOT_IN_RUN,
                                                                        datasheet.NOT_IN_RUN]


# MISSING AND GARBLED INPUT
def test_a_new_figure_missing_fails_unless_allowed():
    with pytest.raises(datasheet.MissingFigure, match=r"lane\.decision_overdrive_min_mv at ss_hot wire_cmp=2"):
        datasheet.section_wire(load())


def test_an_old_figure_missing_fails_even_when_new_ones_may_be_missing(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    log = root / "run" / "spec" / "comparator" / "ss_hot_wire_cmp_2" / "run.log"
    log.write_text(log.read_text().replace("slave_ps = 46.4\n", ""))
    with pytest.raises(datasheet.MissingFigure, match=r"comparator\.slave_ps at ss_hot wire_cmp=2"):
        datasheet.section_wire(load(root, allow_new=True))


def test_a_garbled_figure_fails(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    log = root / "run" / "spec" / "comparator" / "tt" / "run.log"
    log.write_text(log.read_text().replace("slave_ps = 22.9", "slave_ps = 22.9.1"))
    with pytest.raises(datasheet.MissingFigure, match="garbled"):
        datasheet.section_wire(load(root, allow_new=True))


def test_a_row_value_missing_from_the_run_fails(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    values = root / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("latch_swing,tt temp=125")))
    with pytest.raises(datasheet.MissingFigure, match="row latch_swing at tt temp=125"):
        datasheet.section_rows(load(root))


# RUN TABLE
def test_the_run_table_is_read_as_ci_printed_it():
    rows, totals = datasheet.parse_run_table((CASE / "ci.log").read_text())
    assert rows[0] == ("faults", 1, None, 2.0, 2.0)
    assert ("spec/lane", 2, 30.2, 18.1, 20.8) in rows
    assert ("spec/comparator", 4, None, 10.0, 17.9) in rows
    assert totals["sum of both"] == pytest.approx(86.7)
    assert datasheet.fault_label("faults/planted/run/spec/model") == "fault planted (model bench)"


def test_a_log_without_its_run_table_fails():
    with pytest.raises(datasheet.MissingFigure, match="run table"):
        datasheet.parse_run_table("SIGNOFF OPEN vibrad\n")
    text = (CASE / "ci.log").read_text().replace("sum of both: 86.7\n", "")
    with pytest.raises(datasheet.MissingFigure, match="garbled"):
        datasheet.parse_run_table(text)


# DOCUMENT
def test_only_the_marked_sections_are_rewritten(monkeypatch):
    monkeypatch.setattr(datasheet, "SECTIONS", {"one": lambda run: ["new one"], "two": lambda run: ["new two"]})
    document = ("# Title\n\nHand text.\n\n<!-- datasheet.py: one -->\nold one\nold one again\n"
                "<!-- end datasheet.py -->\n\nMore hand text.\n<!-- datasheet.py: two -->\n<!-- end datasheet.py -->\n")
    assert datasheet.fill(document, None) == (
        "# Title\n\nHand text.\n\n<!-- datasheet.py: one -->\nnew one\n<!-- end datasheet.py -->\n"
        "\nMore hand text.\n<!-- datasheet.py: two -->\nnew two\n<!-- end datasheet.py -->\n")


def test_a_bad_marker_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "SECTIONS", {"one": lambda run: ["new one"]})
    with pytest.raises(ValueError, match="no end marker"):
        datasheet.fill("<!-- datasheet.py: one -->\ntext\n", None)
    with pytest.raises(ValueError, match="no section named three"):
        datasheet.fill("<!-- datasheet.py: three -->\n<!-- end datasheet.py -->\n", None)
    with pytest.raises(ValueError, match="without markers: one"):
        datasheet.fill("hand text only\n", None)
