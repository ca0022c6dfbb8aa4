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


def supply_table(tau=20e-9, final=0.025, t_pd=30e-9):
    t = np.arange(0, 300e-9, 0.1e-9)
    drawn = np.where(t > t_pd, final * (1 - np.exp(-(t - t_pd) / tau)), 1e-6)
    return {"x": t, "ivcc": -drawn}


def test_supply_current_is_the_mean_drawn():
    table = supply_table()
    assert channel.supply_current(table, 250e-9, 290e-9) == pytest.approx(0.025, rel=1e-4)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_supply_settle_known_exponential(tau):
    table = supply_table(tau=tau)
    # 1 % of final is reached ln(100) time constants after pd falls
    assert channel.supply_settle(table, 30e-9, 290e-9) == pytest.approx(tau * np.log(100), rel=0.02)


def test_supply_settle_sees_a_late_dip():
    table = supply_table(tau=10e-9)
    dip = (table["x"] > 200e-9) & (table["x"] < 210e-9)
    table["ivcc"][dip] *= 0.9
    assert channel.supply_settle(table, 30e-9, 290e-9) == pytest.approx(180e-9, abs=0.2e-9)


def test_supply_settle_refuses_a_dead_supply():
    table = supply_table()
    table["ivcc"] = np.zeros_like(table["x"])
    with pytest.raises(MeasurementError):
        channel.supply_settle(table, 30e-9, 290e-9)


def test_supply_window_outside_the_wave_fails():
    with pytest.raises(MeasurementError):
        channel.supply_current(supply_table(), 250e-9, 400e-9)


def test_contiguous_bursts_step_from_one_offset_to_the_other():
    edges = channel.clock_edges(200)
    first = channel.Burst(start=edges[20] - channel.CLOCK / 2, offset=0.03, with_runs=False,
                          window=channel.WINDOW + 2 * channel.CLOCK)
    second = channel.restart_after(first, edges, -0.03)
    assert second.start - first.start >= channel.WINDOW
    assert first.end == pytest.approx(second.data_start, abs=1e-15)
    points = channel.differential_wave([first, second], second.end + 1e-9)
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    assert np.all(np.diff(times) > 0)
    # no return to zero between the two bursts
    between = (times > first.data_start) & (times < second.end)
    assert np.all(np.abs(values[between]) > 0.02)
    assert values[np.searchsorted(times, first.end) - 1] > 0.02
    assert values[np.searchsorted(times, second.data_start + 0.2e-9)] < -0.02


def test_restart_refuses_to_cut_the_runs():
    edges = channel.clock_edges(200)
    first = channel.Burst(start=edges[20] - channel.CLOCK / 2, offset=0.03, with_runs=True)
    with pytest.raises(MeasurementError):
        channel.restart_after(first, edges, -0.03)


def test_prbs7_state_moves_the_bits():
    one = channel.Burst(start=10e-9, offset=0.02, state=0x7F, with_runs=False)
    other = channel.Burst(start=10e-9, offset=0.02, state=0x01, with_runs=False)
    assert not np.array_equal(one.bits, other.bits)
    assert one.bits.size == other.bits.size


def test_combine_takes_the_shift_from_bursts_with_runs_in_either_order():
    with_runs = {"settle": 20e-9, "errors": 0, "swing": 0.5, "cid": 0.2e-3, "at_bw": 0.1e-3}
    without = {"settle": 30e-9, "errors": 1, "swing": 0.4, "cid": float("nan"), "at_bw": -0.3e-3}
    for order in ([with_runs, without], [without, with_runs]):
        worst = channel.combine(order)
        assert worst["cid"] == pytest.approx(0.2e-3)
        assert worst["settle"] == pytest.approx(30e-9) and worst["errors"] == 1
    with pytest.raises(MeasurementError):
        channel.combine([without])


def test_burst_figures_without_payload_keep_the_settling():
    burst, table, dcmap = synthetic(0.02)
    full = channel.burst_figures(table, dcmap, burst, 10e-9, channel.WINDOW)
    bare = channel.burst_figures(table, dcmap, burst, 10e-9, channel.WINDOW, payload=False)
    assert bare["settle"] == pytest.approx(full["settle"])
    assert bare["errors"] is None and bare["swing"] is None


def start_lines(**start):
    """The supply, pd and tran lines of a deck from one start state."""
    burst = channel.Burst(start=40e-9, offset=0.02, lead=0.0, window=20e-9, with_runs=False)
    text = channel.deck("header.spice", "cells.spice", 1.7, [burst], 80e-9, [(40e-9, 0)],
                        channel.pulse_events(40e-9, 1), [], **start)
    lines = text.splitlines()
    return tuple(next(line for line in lines if line.startswith(head)) for head in ("Vvcc ", "Vpd ", "tran "))


def test_deck_start_states():
    vcc, pd, tran = start_lines()
    assert "PWL" in vcc and pd.startswith("Vpd pd_mac 0 PWL(0 {vddl}") and tran.endswith(" uic")
    vcc, pd, tran = start_lines(from_op=True)
    assert vcc == "Vvcc vcc 0 {vdd}" and pd.startswith("Vpd pd_mac 0 PWL(0 0") and not tran.endswith("uic")
    vcc, pd, tran = start_lines(from_op=True, pd_high=True)
    assert vcc == "Vvcc vcc 0 {vdd}" and pd.startswith("Vpd pd_mac 0 PWL(0 {vddl}") and not tran.endswith("uic")
