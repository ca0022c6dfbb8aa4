"""Offset loop model and its block fits"""

import numpy as np
import pytest

from model import loop
from semburst import blocks, channel
from semburst.measure import MeasurementError


def plain(**changes):
    """A loop with no boost, no thermal state and poles far above the loop"""
    values = dict(gain=80.0, limit=0.3, sharpness=4.0, f_chain=1e12, f_sense=1e12, f_boost=1e12, shifter_delay=0.0,
                  gm_slow=5e-6, gm_fast=400e-6, c_int=10e-12, r_slow=200e6, r_fast=2e6,
                  injection=[0.1, 0.0], boost_level=[[0.0, 0.0], [0.3, 0.0]], tau_boost=1e-9,
                  ramp=[[0.0, 1.0], [5e-9, 0.0]], thermal=0.0, tau_thermal=5e-9, thermal_input=10e-3,
                  noise_density=[[1e6, 1e-9], [1e10, 1e-9]])
    values.update(changes)
    return loop.Parameters(**values)


def test_loop_tau_formula():
    p = plain()
    expected = 10e-12 / (0.1 * 80 * 405e-6 + 1 / 2e6)
    assert loop.loop_tau(p, preamble=True) == pytest.approx(expected, rel=1e-9)
    expected = 10e-12 / (0.1 * 80 * 5e-6 + 1 / 200e6)
    assert loop.loop_tau(p, preamble=False) == pytest.approx(expected, rel=1e-9)


def test_small_offset_decays_with_loop_tau():
    # 0.5 mV stays in the limiter's linear range, so the residual is a first-order decay
    p = plain()
    tau = loop.loop_tau(p, preamble=True)
    timing = loop.Timing(clear_fall=0.0, bw_fall=1e-6)
    wave = np.full(8000, 0.5e-3)
    time, vint, _, _ = loop.simulate(p, wave, 1e-12, timing, 0.0)
    resid = loop.residual(p, 0.5e-3, vint)
    at = np.argmin(np.abs(time - tau))
    assert resid[at] / resid[0] == pytest.approx(np.exp(-1), abs=0.03)
    assert resid[-1] < 0.1 * resid[0]


def test_burst_of_either_sign_settles_towards_zero():
    p = plain()
    bits = (np.arange(400) // 3) % 2
    for offset in (+10e-3, -10e-3):
        time, resid, vint, _ = loop.burst(p, bits, offset, step=10e-12)
        assert np.sign(vint[-1]) == np.sign(offset)
        assert abs(resid[-1]) < 1e-3


def test_limiter_shape():
    p = plain(sharpness=2.0)
    assert loop.limiter(p, 0.3 / 80) == pytest.approx(0.3 / np.sqrt(2), rel=1e-9)
    assert loop.limiter(p, -1.0) == pytest.approx(-0.3, rel=1e-3)


def test_boost_is_odd_and_gated_by_the_ramp():
    p = plain(boost_level=[[0.0, 0.0], [0.1, 0.0], [0.3, 200e-6]])
    assert loop.boost_current(p, 0.2) == pytest.approx(100e-6)
    assert loop.boost_current(p, -0.2) == pytest.approx(-100e-6)
    assert loop.ramp_share(p, 2.5e-9) == pytest.approx(0.5)
    assert loop.ramp_share(p, 9e-9) == pytest.approx(0.0)


def test_centred_average_removes_one_period_and_keeps_a_ramp():
    time = np.arange(0, 100e-9, 10e-12)
    ripple = np.sin(2 * np.pi * time / loop.PRBS7_PERIOD)
    middle = (time > 10e-9) & (time < 90e-9)
    assert np.max(np.abs(loop.centred_average(time, 2.0 + ripple)[middle] - 2.0)) < 1e-3
    # A window that lagged or led would shift a ramp by half a period
    ramp = time * 1e6
    assert np.max(np.abs(loop.centred_average(time, ramp)[middle] - ramp[middle])) < 1e-6


def test_last_exit_and_settling():
    time = np.linspace(0, 50e-9, 5001)
    resid = 5e-3 * np.exp(-time / 5e-9)
    expected = 5e-9 * np.log(5)
    assert loop.last_exit(time, resid, 0.0, 40e-9) == pytest.approx(expected, abs=0.02e-9)
    assert loop.last_exit(time, -resid, 0.0, 40e-9) == pytest.approx(expected, abs=0.02e-9)
    # A residual still outside the band at the window's end settles no later than the window
    assert loop.last_exit(time, 2e-3 * np.ones_like(time) - time * 1e4, 0.0, 20e-9) == pytest.approx(20e-9, abs=0.02e-9)
    figures = loop.settling(time, resid, 0.0, 30e-9, 45e-9)
    assert figures["raw"] == pytest.approx(expected, abs=0.02e-9)
    assert figures["wander"] == pytest.approx(1e-3, rel=0.01)


def test_bad_inputs_fail():
    with pytest.raises(loop.ModelError):
        plain(gain=-5.0).check()
    with pytest.raises(loop.ModelError):
        plain(injection=[-0.1, 0.0]).check()
    with pytest.raises(loop.ModelError):
        loop.centred_average(np.arange(5.0), np.arange(4.0))
    with pytest.raises(loop.ModelError):
        loop.last_exit(np.linspace(0, 1e-9, 10), np.zeros(10), 0.0, 2e-9)
    with pytest.raises(loop.ModelError):
        loop.tia_wave([1, 0], 0.0, 10e-3, 0.0, 30e-12)


def test_null_crossing_and_injection_fit():
    vin = np.linspace(-0.06, 0.06, 121)
    assert blocks.null_crossing(vin, 0.3 * np.tanh(60 * (vin - 2e-3) / 0.3)) == pytest.approx(2e-3, abs=1e-6)
    with pytest.raises(MeasurementError):
        blocks.null_crossing(vin, np.ones_like(vin))
    vint = np.linspace(-0.5, 0.5, 49)
    nulls = 0.1 * vint - 0.004 * vint ** 3
    vout = 60 * 0.1e-3 * np.sign(vint)
    offsets = nulls + vout / 60
    dcmap = channel.DcMap(offsets, vint, vout, 80.0)
    coefficients = blocks.fit_injection(dcmap, 60.0)
    assert coefficients == pytest.approx([-0.004, 0.0, 0.1, 0.0], abs=1e-9)
    with pytest.raises(MeasurementError):
        blocks.fit_injection(channel.DcMap(offsets[:5], vint[:5], vout[:5], 80.0), 60.0)


def test_single_pole_and_admittance():
    frequency = np.logspace(6, 11, 101)
    response = 400e-6 / (1 + 1j * frequency / 350e6)
    low, pole = blocks.single_pole(frequency, response)
    assert low == pytest.approx(400e-6, rel=1e-3)
    assert pole == pytest.approx(350e6, rel=0.02)
    with pytest.raises(MeasurementError):
        blocks.single_pole(frequency, np.ones_like(frequency))
    z = 1 / (1 / 200e6 + 2j * np.pi * frequency * 10e-12)
    resistance, capacitance = blocks.admittance(frequency, z.real, z.imag)
    assert resistance == pytest.approx(200e6, rel=1e-3)
    assert capacitance == pytest.approx(10e-12, rel=1e-3)


def test_sharpness_fit_recovers_the_knee():
    p = plain(sharpness=6.0, gain=80.0, limit=0.3)
    vin = np.linspace(-0.02, 0.02, 161)
    vout = np.array([loop.limiter(p, x) for x in vin])
    assert blocks.fit_sharpness(vin, vout, 0.0, 80.0, 0.3, 0.0) == pytest.approx(6.0, rel=0.02)


def test_missing_run_output_fails(tmp_path):
    offsets = np.linspace(-0.06, 0.06, 49)
    with pytest.raises(MeasurementError):
        blocks.fit_ac(tmp_path, "", channel.DcMap(offsets, offsets * 10, offsets, 80.0))


def test_study_loads_fits_and_orders_run_lengths(tmp_path):
    from semburst import model_study

    with pytest.raises(MeasurementError):
        model_study.load(tmp_path)
    (tmp_path / "parameters.json").write_text(__import__("json").dumps(plain().as_dict()))
    p = model_study.load(tmp_path)
    short = loop.run_shift(p, 20e-3, 32, +1)
    long = loop.run_shift(p, 20e-3, 256, +1)
    # Drift over identical digits grows with the run, about linearly well below tau_slow
    assert 4 < long / short < 12
