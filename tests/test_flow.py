import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

SESSION = """worst slack max 12.3456
worst slack min -4.5000
Total                  1.00e-04   2.00e-04   3.00e-06   3.03e-04 100.0%
"""


def test_figures_are_read_from_the_session():
    assert flow.figure(r"^worst slack max (\S+)", SESSION, "setup slack") == pytest.approx(12.3456)
    assert flow.figure(r"^worst slack min (\S+)", SESSION, "hold slack") == pytest.approx(-4.5)
    assert flow.figure(flow.POWER_TOTAL, SESSION, "power") == pytest.approx(3.03e-4)


def test_a_missing_figure_stops_the_bench():
    with pytest.raises(flow.FlowError):
        flow.figure(r"^worst slack max (\S+)", "worst slack max INF\n", "setup slack")
    with pytest.raises(flow.FlowError):
        flow.figure(r"^worst slack min (\S+)", "", "hold slack")
