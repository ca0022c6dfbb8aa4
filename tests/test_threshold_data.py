# Threshold bench data tests
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import threshold_data  # noqa: E402


def test_committed_include_matches_the_generator():
    print("regenerating the threshold bench's data")
    text, _ = threshold_data.render()
    assert (BENCHES / "threshold_data.spice").read_text() == text


def test_run_and_lone_one_before_the_ramp():
    with_run, without_run = threshold_data.patterns()
    assert len(with_run) == 255 and len(without_run) == 128
    assert with_run[-129:] == [0] + [1] * 128
    assert without_run[-2:] == [0, 1]
    assert with_run[:127] == without_run[:127]


def test_ramps_sit_where_the_deck_reads_them():
    deck = (BENCHES / "threshold.sp").read_text()
    assert "let t_ramp = 30.5n" in deck
    for bits, start in zip(threshold_data.patterns(), threshold_data.starts()):
        wave = threshold_data.points(bits, start)
        assert wave[-3] == (pytest.approx(30.5e-9), 5e-3)
        assert wave[-2] == (pytest.approx(31.5e-9), -5e-3)


def test_the_shorter_pattern_starts_later_by_its_missing_bits():
    first, second = threshold_data.starts()
    assert first == pytest.approx(5e-9)
    assert second - first == pytest.approx(127 * 100e-12)


def test_edges_are_30_ps_about_the_bit_boundary():
    wave = threshold_data.points([1, 0, 1, 1], start=1e-9)
    assert wave[3:7] == [(pytest.approx(1.085e-9), 5e-3), (pytest.approx(1.115e-9), -5e-3),
                         (pytest.approx(1.185e-9), -5e-3), (pytest.approx(1.215e-9), 5e-3)]


def test_a_state_without_the_transitions_is_refused():
    with pytest.raises(ValueError):
        threshold_data.patterns(state=0x7F)
