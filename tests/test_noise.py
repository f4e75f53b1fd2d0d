"""Tests of the noise-share parser"""

import math

import pytest

from sibvref.measure import MeasureError
from sibvref.noise import block_shares, device_powers

LISTING = """\
onoise_total = 5.000000e-06
onoise_total.m.xdut.xopen.xcore.xea.xml1.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-06
onoise_total.m.xdut.xopen.xcore.xea.xml1.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.900000e-06
onoise_total.m.xdut.xopen.xcore.xea.xml1.msky130_fd_pr__nfet_01v8_lvt.id = 0.700000e-06
onoise_total_q.xdut.xopen.xcore.xdiodes.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 4.000000e-06
onoise_total_q.xdut.xopen.xcore.xdiodes.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 3.900000e-06
onoise_total_r.xdut.xopen.xcore.xresistors.xr2a1.rbody = 0.000000e+00
onoise_total_r.xdut.xopen.xcore.xresistors.xr2a1.rbody_thermal = 0.000000e+00
"""


def test_device_totals_skip_the_parts():
    total, devices = device_powers(LISTING.splitlines())
    assert total == pytest.approx(5e-6)
    assert set(devices) == {"xdut.xopen.xcore.xea.xml1", "xdut.xopen.xcore.xdiodes.xq1", "xdut.xopen.xcore.xresistors.xr2a1"}
    assert math.sqrt(sum(devices.values())) == pytest.approx(5e-6)


def test_block_shares():
    _, devices = device_powers(LISTING.splitlines())
    shares = block_shares(devices)
    assert shares["ea"] == pytest.approx(3e-6)
    assert shares["diodes"] == pytest.approx(4e-6)
    assert shares["mirror"] == 0


def test_listing_without_total_fails():
    with pytest.raises(MeasureError):
        device_powers(LISTING.splitlines()[1:])


def test_garbled_listing_fails():
    with pytest.raises(MeasureError):
        device_powers(["onoise_total = 1e-6", "this is not a noise listing"])


def test_extracted_core_devices_count_as_core():
    devices = {
        "xdut.xopen.xcore.x3": 9e-12,
        "xdut.xopen.xcore.xea.xmb": 16e-12,
        "xdut.xopen.xstartup.xms": 0.0,
        "xdut.xvdd_filter": 1e-12,
    }
    shares = block_shares(devices)
    assert shares["core"] == pytest.approx(3e-6)
    assert shares["ea"] == pytest.approx(4e-6)
    assert shares["startup"] == 0
    assert shares["other"] == pytest.approx(1e-6)
