import math

import numpy as np
import pytest

import nf
from records import MeasureError
from signals import grid, volts_for_dbm

PLAN = {"f0_hz": 910e6, "fm_hz": 890e6, "p_ant_dbm": -30.0, "window_start": 40e-9,
        "window_stop": 140e-9, "r_load": 50.0}


def record(cl):
    time = grid(0, 140e-9)
    return {"time": time, "v(rx)": volts_for_dbm(-30 - cl) * np.cos(2 * np.pi * 20e6 * time)}


def density_for(nf_db, cl_db):
    """Output noise density at RX that gives nf_db at a conversion loss cl_db."""
    power = nf.BOLTZMANN * nf.T0 * 10 ** (nf_db / 10) * 10 ** (-cl_db / 10)
    return math.sqrt(power * 50.0)


def test_known_noise_figure():
    plan = dict(PLAN, onoise_v_rthz=density_for(6.5, 7.0))
    result = nf.figures(plan, record(7.0))
    assert result["nf_db"] == pytest.approx(6.5, abs=1e-3)
    assert result["nf_cl_db"] == pytest.approx(7.0, abs=1e-3)


def test_more_loss_means_more_noise_figure():
    plan = dict(PLAN, onoise_v_rthz=density_for(6.0, 6.0))
    assert nf.figures(plan, record(9.0))["nf_db"] == pytest.approx(9.0, abs=1e-3)


def test_zero_density_fails():
    with pytest.raises(MeasureError):
        nf.figures(dict(PLAN, onoise_v_rthz=0.0), record(7.0))


def test_missing_density_fails():
    with pytest.raises(KeyError):
        nf.figures(PLAN, record(7.0))
