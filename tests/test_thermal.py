# Self-heating attribution tests
import pytest

from semburst import thermal
from semburst.measure import MeasurementError

CELLS = """.subckt la_gain inp inn outp outn ib_ef ib_cml vcc vss
X1 coll_n inp emit_p vss npn13g2 nx=1
X2 coll_p inn emit_n vss npn13g2 nx=1
.ends la_gain
.subckt la_driver inp inn outp outn ib_drv vcc vss
Xq_p casc_n inp emit_p vss npn13G2 Nx=12
.ends la_driver
"""
DECK = """Xgain1 s1p s1n s2p s2n ib_ef1 ib_cml1 vcc vss la_gain
Xgain2 s2p s2n s3p s3n ib_ef2 ib_cml2 vcc vss la_gain
"""


def test_a_block_is_cooled_alone():
    cells, deck = thermal.cool(CELLS, DECK, ("la_driver",))
    assert "Nx=12 selft=0" in cells
    assert cells.count("selft=0") == 1
    assert deck == DECK


def test_one_gain_instance_gets_a_cool_copy():
    cells, deck = thermal.cool(CELLS, DECK, ("g2",))
    assert ".subckt la_gain_cool " in cells and ".ends la_gain_cool" in cells
    assert cells.count("selft=0") == 2
    assert "Xgain1 s1p s1n s2p s2n ib_ef1 ib_cml1 vcc vss la_gain\n" in deck
    assert "Xgain2 s2p s2n s3p s3n ib_ef2 ib_cml2 vcc vss la_gain_cool\n" in deck


def test_both_gain_instances_share_one_copy():
    cells, deck = thermal.cool(CELLS, DECK, ("g1", "g2"))
    assert cells.count(".subckt la_gain_cool ") == 1
    assert deck.count("la_gain_cool") == 2


def test_a_missing_block_or_instance_fails():
    with pytest.raises(MeasurementError):
        thermal.cool(CELLS, DECK, ("la_input",))
    with pytest.raises(MeasurementError):
        thermal.cool(CELLS, "Xother a b la_gain\n", ("g1",))


def test_figures_in_bench_order():
    log = "memory_bw_mv = -1.2\nmemory_5ns_pos_mv = 2.5\nmemory_bw_pos_mv = 1.1\nmeas_failures = 0\n"
    assert thermal.figures(log, "memory") == [2.5, 1.1, -1.2]


def test_a_failed_measure_or_missing_figure_fails():
    with pytest.raises(MeasurementError):
        thermal.figures("memory_5ns_pos_mv = 2.5\nmemory_bw_pos_mv = 1.1\nmemory_bw_mv = 1.1\nmeas_failures = 2\n",
                        "memory")
    with pytest.raises(MeasurementError):
        thermal.figures("threshold_shift_mv = -0.9\nmeas_failures = 0\n", "threshold")
    with pytest.raises(MeasurementError):
        thermal.figures("", "threshold")


def test_a_failed_case_is_listed_in_the_table():
    text = thermal.table("memory", "tt", [("as designed", [2.0, 1.0, 1.0]), ("g2", "memory g2: Error")])
    assert "     - failed: memory g2: Error" in text
    assert "     - +1.000" in text
