# Noise contributor tests
from pathlib import Path

import pytest

from semburst import contributors
from semburst.measure import MeasurementError

CASE = Path(__file__).parent / "cases" / "noise2_print.txt"


def test_device_totals_keep_devices_and_drop_their_parts():
    devices, total = contributors.device_totals(CASE.read_text())
    assert total == pytest.approx(4e-4)
    assert set(devices) == {"n.xdut.xcore.xinput.xterm_p.nr1", "q.xdut.xcore.xinput.xq_p1.qnpn13g2",
                            "n.xdut.xcore.xinput.xm_injp1.nsg13_hv_nmos"}


def test_table_ranks_by_noise_and_gives_power_shares():
    devices, total = contributors.device_totals(CASE.read_text())
    text = contributors.table(devices, total)
    # the HBT (300 uV) comes before the rppd (200 uV), and its share is (300/400)^2
    assert text.index("xq_p1") < text.index("xterm_p")
    assert "56.2 %" in text and "25.0 %" in text
    assert "rppd 25.0 %" in text


def test_kinds():
    assert contributors.kind("n.x.xr.nr1") == "rppd"
    assert contributors.kind("q.x.xq.qnpn13g2") == "npn13G2"
    assert contributors.kind("n.x.xm.nsg13_hv_pmos") == "hv PMOS"


def test_missing_total_fails():
    with pytest.raises(MeasurementError):
        contributors.device_totals("onoise_total_r2 = 1e-6\n")


def test_print_without_devices_fails():
    with pytest.raises(MeasurementError):
        contributors.device_totals("onoise_total = 1e-6\nsomething else\n")
