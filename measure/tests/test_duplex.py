import numpy as np
import pytest

import duplex
from records import MeasureError
from signals import grid, volts_for_dbm

F0, FM, OFFSET = 910e6, 890e6, 5e6
START, STOP = 60e-9, 260e-9


def plan(band=1, offset=OFFSET):
    return {"f0_hz": F0, "fm_hz": FM, "offset_hz": offset, "band": band, "vdd": 1.8,
            "p_ant_dbm": -30.0, "p_tx_dbm": 0.0, "window_start": START, "window_stop": STOP}


def record(cl=6.0, il=7.0, iso=30.0, rev=-15.0, supply_ma=7.0, image_dbc=-10.0, offset=OFFSET):
    time = grid(0, STOP)
    ftx = F0 + FM + offset

    def wave(dbm_level, frequency, phase=0.3):
        return volts_for_dbm(dbm_level) * np.cos(2 * np.pi * frequency * time + phase)

    rx = wave(-30 - cl, F0 - FM) + wave(-iso, ftx - 2 * FM)
    ant = wave(-il, F0 + offset) + wave(-il + image_dbc, 2 * FM - F0 - offset) + 0.01 * np.cos(2 * np.pi * F0 * time)
    tx = wave(-30 + rev, F0 + FM) + 0.3 * np.cos(2 * np.pi * ftx * time)
    data = {"time": time, "v(ant)": ant, "v(rx)": rx, "v(tx)": tx,
            "i(vdd)": np.full_like(time, -supply_ma * 1e-3)}
    for index in range(4):
        data[f"v(xdut.b{index})"] = 0.1 * (index + 1) * np.sin(2 * np.pi * F0 * time)
    return data


def test_known_figures():
    result = duplex.figures(plan(), record())
    assert result["cl_db"] == pytest.approx(6.0, abs=1e-3)
    assert result["il_db"] == pytest.approx(7.0, abs=1e-3)
    assert result["iso_db"] == pytest.approx(30.0, abs=1e-3)
    assert result["rev_db"] == pytest.approx(-15.0, abs=1e-3)
    assert result["p_clk_mw"] == pytest.approx(7.0 * 1.8, rel=1e-6)
    assert result["img_dbc"] == pytest.approx(-10.0, abs=1e-3)
    assert result["vb_pk_v"] == pytest.approx(0.4, rel=1e-3)
    assert result["job_db"] == pytest.approx(1.0, abs=1e-3)


def test_factor_of_two_in_rx_shows():
    result = duplex.figures(plan(), record(cl=6.0 - 6.0206))
    assert result["cl_db"] == pytest.approx(-0.0206, abs=1e-3)


def test_job_picks_the_worst_margin_in_either_order():
    low_band = duplex.figures(plan(band=0), record(cl=6.5, il=5.0))
    assert low_band["job_db"] == pytest.approx(0.5, abs=1e-3)
    swapped = duplex.figures(plan(band=0), record(cl=5.0, il=6.5))
    assert swapped["job_db"] == pytest.approx(0.5, abs=1e-3)
    isolation = duplex.figures(plan(), record(iso=25.4, rev=-10.9))
    assert isolation["job_db"] == pytest.approx(0.4, abs=1e-3)
    reverse = duplex.figures(plan(), record(iso=25.9, rev=-10.4))
    assert reverse["job_db"] == pytest.approx(0.4, abs=1e-3)


def test_reverse_transmission_keeps_its_sign():
    result = duplex.figures(plan(), record(rev=-12.0))
    assert result["rev_db"] < 0


def test_upper_edge_offset_reads_the_other_bins():
    result = duplex.figures(plan(offset=-5e6), record(iso=28.0, offset=-5e6))
    assert result["iso_db"] == pytest.approx(28.0, abs=1e-3)


def test_swapped_ports_show():
    data = record()
    data["v(rx)"], data["v(ant)"] = data["v(ant)"], data["v(rx)"]
    result = duplex.figures(plan(), data)
    assert result["cl_db"] > 60


def test_missing_switch_node_fails():
    data = record()
    del data["v(xdut.b3)"]
    with pytest.raises(MeasureError):
        duplex.figures(plan(), data)


def test_missing_column_fails():
    data = record()
    del data["i(vdd)"]
    with pytest.raises(KeyError):
        duplex.figures(plan(), data)


def test_short_record_fails():
    data = record()
    keep = data["time"] < 200e-9
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError):
        duplex.figures(plan(), data)
