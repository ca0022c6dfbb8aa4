# Measurement tests
import numpy as np
import pytest

from semburst import measure
from semburst.measure import MeasurementError
from semburst.spice import read_table


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.flatnonzero(np.diff(np.r_[-1, bits[:127], -1]) != 0))
    assert runs.max() == 7


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasurementError):
        measure.prbs7(10, state=0)


def test_crossing_direction_and_time():
    t = np.linspace(0, 10e-9, 1001)
    v = 1.2 - 0.12e9 * t
    assert measure.crossing(t, v, 0.6, "fall") == pytest.approx(5e-9, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.crossing(t, v, 0.6, "rise")


def test_residual_from_map_sign_and_static_term():
    offsets = np.linspace(-0.03, 0.03, 13)
    vint = offsets / 0.1
    residual = measure.residual_offset(0.02, offsets, vint, np.array([0.15, 0.2]), 0.0001)
    assert residual == pytest.approx([0.0051, 0.0001], abs=1e-9)
    residual = measure.residual_offset(-0.02, offsets, vint, np.array([-0.15]), -0.0001)
    assert residual == pytest.approx([-0.0051], abs=1e-9)


def test_residual_rejects_bad_map():
    offsets = np.linspace(-0.03, 0.03, 13)
    with pytest.raises(MeasurementError):
        measure.residual_offset(0.02, offsets, np.zeros(13), np.array([0.1]), 0)
    with pytest.raises(MeasurementError):
        measure.residual_offset(0.02, offsets, offsets * 10, np.array([0.5]), 0)
    with pytest.raises(MeasurementError):
        measure.residual_offset(0.02, offsets[:5], offsets * 10, np.array([0.1]), 0)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 200e-9, 200001)
    residual = 0.02 * np.exp(-np.clip(t - 10e-9, 0, None) / 4e-9)
    settle = measure.settle_time(t, residual, 10e-9, 120e-9, 1e-3)
    assert settle == pytest.approx(4e-9 * np.log(20), rel=1e-3)


def test_settle_time_ignores_run_after_window_but_not_inside():
    t = np.linspace(0, 200e-9, 200001)
    residual = 0.02 * np.exp(-t / 4e-9)
    late = residual + np.where((t > 150e-9) & (t < 160e-9), 2e-3, 0)
    assert measure.settle_time(t, late, 0, 120e-9, 1e-3) == pytest.approx(4e-9 * np.log(20), rel=1e-3)
    inside = residual + np.where((t > 60e-9) & (t < 70e-9), -2e-3, 0)
    assert measure.settle_time(t, inside, 0, 120e-9, 1e-3) == pytest.approx(70e-9, abs=2e-12)


def test_settle_time_never_out_is_zero():
    t = np.linspace(0, 200e-9, 2001)
    assert measure.settle_time(t, np.full_like(t, 0.5e-3), 0, 120e-9, 1e-3) == 0.0


def test_settle_time_needs_the_window():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.zeros_like(t), 0, 120e-9, 1e-3)
    bad = np.zeros_like(t)
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.settle_time(t, bad, 0, 50e-9, 1e-3)


def test_run_shift_from_the_run_start():
    t = np.linspace(0, 30e-9, 3001)
    residual = 0.3e-3 + np.where(t > 10e-9, 0.05e6 * (t - 10e-9), 0)
    assert measure.run_shift(t, residual, 10e-9, 12.8e-9) == pytest.approx(0.64e-3, rel=1e-3)
    assert measure.run_shift(t, -residual, 10e-9, 12.8e-9) == pytest.approx(0.64e-3, rel=1e-3)


def test_slice_errors_and_swing():
    bits = measure.prbs7(100)
    bit = 100e-12
    t = np.arange(0, 100 * bit, 1e-12)
    index = np.minimum((t / bit).astype(int), 99)
    vout = np.where(bits[index] == 1, 0.3, -0.3)
    centres = (np.arange(100) + 0.5) * bit
    assert measure.slice_errors(t, vout, centres, bits) == 0
    flipped = bits.copy()
    flipped[17] ^= 1
    assert measure.slice_errors(t, vout, centres, flipped) == 1
    assert measure.swing_pp(t, vout, centres, bits) == pytest.approx(0.6)
    assert measure.swing_pp(t, 2 * vout, centres, bits) == pytest.approx(1.2)
    assert measure.swing_pp(t, -vout, centres, bits) == pytest.approx(-0.6)
    with pytest.raises(MeasurementError):
        measure.swing_pp(t, vout, centres[:10], bits)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([0.4e-3, -0.7e-3]) == -0.7e-3
    assert measure.worst([-0.7e-3, 0.4e-3]) == -0.7e-3
    assert measure.worst([0.9e-3, -0.7e-3]) == 0.9e-3
    with pytest.raises(MeasurementError):
        measure.worst([])
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("nan")])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.array([[0, 1, 0, 2], [1e-9, 3, 1e-9, 4]]))
    table = read_table(path, ["a", "b"])
    assert table["b"][1] == 4 and table["a"][0] == 1
    with pytest.raises(MeasurementError):
        read_table(path, ["a"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "missing.txt", ["a"])


def test_zero_crossing_spread_of_shifted_edges():
    from semburst.channel import zero_crossing_spread
    bit = 100e-12
    t = np.arange(0, 200 * bit, 0.5e-12)
    bits = measure.prbs7(200)
    shift = np.where(np.arange(200) % 2 == 0, 0.0, 4e-12)
    edges = np.arange(200) * bit + shift
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, 199)
    vout = np.where(bits[index] == 1, 0.3, -0.3)
    assert zero_crossing_spread(t, vout, 0) == pytest.approx(4e-12, abs=1e-12)
    with pytest.raises(MeasurementError):
        zero_crossing_spread(t, np.full_like(t, 0.3), 0)


def test_corner_environment_fails_outside_signoff(monkeypatch):
    from semburst.spice import corner_environment
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCM_IN"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError):
        corner_environment()
