# make sim summary tests
from pathlib import Path

from semburst import sim

CASE = Path(__file__).parent / "cases" / "datasheet_values.csv"


def test_figure_table_holds_the_burst_rows_only():
    lines = sim.figure_table(CASE)
    rows = {line.split()[0]: line.split() for line in lines[1:]}
    assert lines[0].split() == ["row", "worst", "corner", "limit", "status"]
    assert rows["burst_settling"][1:4] == ["36.2", "ns", "ss_hot"]
    assert rows["burst_restart"][-1] == "missed"
    assert "bandwidth" not in rows and "logic_bench" not in rows
