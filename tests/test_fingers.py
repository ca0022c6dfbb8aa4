# Finger merge tests
import pytest

from semburst import fingers
from semburst.measure import MeasurementError

NETLIST = """* cell, extracted by Magic
.subckt cell a b vss
X0 tail gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.5p ps=2u w=5u l=1u pre_layout=0
X1 vss gate tail vss sg13_hv_nmos ad=0.5p pd=2u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 tail gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.5p ps=2u w=5u l=2u pre_layout=0
X3 a b vss rppd l=1.86u w=2.5u
C0 tail vss 1.5f
.ends cell
"""


def test_fingers_in_either_order_become_one_device():
    merged = fingers.merge(NETLIST)
    mos = [line for line in merged.splitlines() if "sg13_hv_nmos" in line]
    assert len(mos) == 2
    first = mos[0].split()
    assert first[1:5] == ["tail", "gate", "vss", "vss"]
    assert "w=5u" in first and "m=2" in first and "ng=1" in first and "l=1u" in first
    # each copy carries the mean of the tail side's areas and of the other side's
    assert "ad=9.5e-13" in first and "as=5e-13" in first
    assert "pd=5.38e-06" in first and "ps=2e-06" in first
    assert "pre_layout=0" in first


def test_other_lengths_and_devices_are_kept():
    merged = fingers.merge(NETLIST)
    assert "l=2u ng=1 m=1" in merged
    assert "X3 a b vss rppd l=1.86u w=2.5u" in merged
    assert "C0 tail vss 1.5f" in merged
    assert merged.index(".subckt") < merged.index("Xmerged") < merged.index(".ends")


def test_a_garbled_size_fails():
    with pytest.raises(MeasurementError):
        fingers.merge(NETLIST.replace("w=5u l=1u pre", "w=5q l=1u pre", 1))


def test_a_multiplier_fails():
    with pytest.raises(MeasurementError):
        fingers.merge(NETLIST.replace("pre_layout=0", "m=2 pre_layout=0", 1))
