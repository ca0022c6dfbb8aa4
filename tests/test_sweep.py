# Sweep script tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sweep  # noqa: E402


def test_parse_takes_the_sign_asked_for():
    line = "burst_single tt: settle_pos_ns=27.125, at_bw_pos_mv=-0.4100, errors_pos=0, chain_gain_vv=70.1"
    assert sweep.parse("header\n" + line + "\n", "pos") == (27.125, -0.41)
    with pytest.raises(ValueError):
        sweep.parse(line, "neg")


def test_parse_refuses_a_failed_run():
    with pytest.raises(ValueError):
        sweep.parse("burst_single tt: ngspice: Error: timestep too small\n", "pos")


def test_states_are_distinct_prbs7_states():
    picked = sweep.states(16)
    assert len(picked) == 16 and len(set(picked)) == 16
    assert all(0 < state < 128 for state in picked)
    assert picked[0] == 0x7F
