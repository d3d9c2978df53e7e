import numpy as np
import pytest

import iip3
from records import MeasureError
from signals import grid, volts_for_dbm

F0, FM = 910e6, 890e6
PLAN = {"f0_hz": F0, "tone_hz": F0 + 10e6, "fm_hz": FM, "spacing_hz": 10e6, "p_tone_dbm": -15.0,
        "window_start": 60e-9, "window_stop": 160e-9}


def record(cl_lower=7.0, cl_upper=7.0, im3_out=-70.0, upper_product=-200.0, beat=-200.0):
    time = grid(0, 160e-9)

    def wave(level, frequency):
        return volts_for_dbm(level) * np.cos(2 * np.pi * frequency * time + 1.0)

    rx = (wave(-15 - cl_lower, 30e6) + wave(-15 - cl_upper, 40e6)
          + wave(im3_out, 20e6) + wave(upper_product, 50e6) + wave(beat, 10e6))
    return {"time": time, "v(rx)": rx}


def test_known_intercept():
    # output tones at -22 dBm, IM3 at -70 dBm: 48 dB down, so IIP3 = -15 + 24 = +9 dBm
    result = iip3.figures(PLAN, record())
    assert result["iip3_dbm"] == pytest.approx(9.0, abs=1e-3)
    assert result["im3_dbc"] == pytest.approx(-48.0, abs=1e-3)


def test_product_is_referred_by_the_lower_tone():
    result = iip3.figures(PLAN, record(cl_lower=9.0, cl_upper=7.0, im3_out=-72.0))
    assert result["cl_lower_db"] == pytest.approx(9.0, abs=1e-3)
    assert result["cl_upper_db"] == pytest.approx(7.0, abs=1e-3)
    assert result["iip3_dbm"] == pytest.approx(9.0, abs=1e-3)


def test_upper_product_is_not_read():
    result = iip3.figures(PLAN, record(im3_out=-90.0, upper_product=-60.0))
    assert result["iip3_dbm"] == pytest.approx(-15 + (90 - 22) / 2, abs=1e-3)


def test_stronger_product_lowers_the_intercept():
    weak = iip3.figures(PLAN, record(im3_out=-80.0))
    strong = iip3.figures(PLAN, record(im3_out=-60.0))
    assert weak["iip3_dbm"] - strong["iip3_dbm"] == pytest.approx(10.0, abs=1e-3)


def test_missing_rx_fails():
    with pytest.raises(KeyError):
        iip3.figures(PLAN, {"time": grid(0, 160e-9)})


def test_product_below_dc_fails():
    plan = dict(PLAN, spacing_hz=30e6)
    with pytest.raises(MeasureError):
        iip3.figures(plan, record())


def test_beat_is_not_read_as_the_product():
    result = iip3.figures(PLAN, record(im3_out=-90.0, beat=-50.0))
    assert result["iip3_dbm"] == pytest.approx(-15 + (90 - 22) / 2, abs=1e-3)
    assert result["im2_dbc"] == pytest.approx(-28.0, abs=1e-3)


def test_beat_on_the_product_bin_fails():
    # tones at 20 and 30 MHz put their 10 MHz beat on the lower product
    with pytest.raises(MeasureError):
        iip3.figures(dict(PLAN, tone_hz=F0), record())
