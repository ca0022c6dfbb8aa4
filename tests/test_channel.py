# Channel bench tests
import numpy as np
import pytest

from semburst import channel
from semburst.measure import MeasurementError


def synthetic(offset, tau=4e-9, lag=120e-12):
    burst = channel.Burst(start=10e-9, offset=offset)
    t = np.arange(0, burst.end + 1e-9, 5e-12)
    t_clear = 12e-9
    seen = np.where(t > t_clear, offset * (1 - np.exp(-(t - t_clear) / tau)), 0.0)
    index = np.clip(((t - burst.data_start - lag) / channel.BIT).astype(int), 0, burst.bits.size - 1)
    vout = np.where(burst.bits[index] == 1, 0.3, -0.3)
    table = {"x": t, "vint": seen / 0.1, "vout": vout,
             "clear": np.where(t < t_clear, 1.2, 0.0), "bw": np.where(t < 40e-9, 1.2, 0.0)}
    offsets = np.linspace(-0.06, 0.06, 49)
    dcmap = channel.DcMap(offsets, offsets / 0.1, np.full(49, 0.005), 70.0)
    return burst, table, dcmap


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_burst_figures_known_exponential(offset):
    burst, table, dcmap = synthetic(offset)
    result = channel.burst_figures(table, dcmap, burst, 10e-9, channel.WINDOW)
    static = 0.005 / 70
    expected = 2e-9 + 4e-9 * np.log(abs(offset) / (1e-3 - np.sign(offset) * static))
    assert result["settle"] == pytest.approx(expected, rel=2e-3)
    assert result["at_bw"] == pytest.approx(offset * np.exp(-28e-9 / 4e-9) + static, abs=1e-6)
    assert result["errors"] == 0
    assert result["swing"] == pytest.approx(0.6)
    assert result["lag"] == pytest.approx(120e-12, abs=6e-12)
    assert result["cid"] < 1e-6


def test_burst_figures_slower_loop_settles_later():
    burst, fast, dcmap = synthetic(0.02, tau=4e-9)
    _, slow, _ = synthetic(0.02, tau=8e-9)
    settle_fast = channel.burst_figures(fast, dcmap, burst, 10e-9, channel.WINDOW)["settle"]
    settle_slow = channel.burst_figures(slow, dcmap, burst, 10e-9, channel.WINDOW)["settle"]
    assert settle_slow - 2e-9 == pytest.approx(2 * (settle_fast - 2e-9), rel=1e-2)


def test_burst_figures_counts_flipped_bits():
    burst, table, dcmap = synthetic(0.02)
    centre = burst.data_start + 900.5 * channel.BIT + 120e-12
    flip = np.abs(table["x"] - centre) < 30e-12
    table["vout"][flip] *= -1
    assert channel.burst_figures(table, dcmap, burst, 10e-9, channel.WINDOW)["errors"] == 1


def test_burst_figures_fails_without_clear_edge():
    burst, table, dcmap = synthetic(0.02)
    table["clear"] = np.full_like(table["x"], 1.2)
    with pytest.raises(MeasurementError):
        channel.burst_figures(table, dcmap, burst, 10e-9, channel.WINDOW)


def test_differential_wave_levels_and_sign():
    burst = channel.Burst(start=10e-9, offset=-0.02)
    wave = np.array(channel.differential_wave([burst], burst.end + 5e-9))
    inside = (wave[:, 0] >= burst.data_start) & (wave[:, 0] <= burst.end)
    assert set(np.round(wave[inside, 1], 6)) == {-0.025, -0.015}
    assert wave[0, 1] == 0 and wave[-1, 1] == 0


def test_burst_bits_have_runs_after_window():
    bits, runs = channel.burst_bits()
    assert runs[0] * channel.BIT > channel.WINDOW
    assert np.all(bits[runs[0]:runs[0] + 128] == 1)
    assert np.all(bits[runs[1]:runs[1] + 128] == 0)


def test_combine_picks_the_worse_burst_in_either_order():
    good = {"settle": 20e-9, "errors": 0, "swing": 0.62, "cid": 0.2e-3, "at_bw": 0.3e-3}
    bad = {"settle": 31e-9, "errors": 2, "swing": 0.55, "cid": 0.4e-3, "at_bw": -0.5e-3}
    for order in ([good, bad], [bad, good]):
        worst = channel.combine(order)
        assert worst == {"settle": 31e-9, "errors": 2, "swing": 0.55, "cid": 0.4e-3, "at_bw": -0.5e-3}
    with pytest.raises(MeasurementError):
        channel.combine([])
