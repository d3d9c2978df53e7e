import numpy as np
import pytest

import clkstop
from records import MeasureError
from signals import PATH, grid, volts_for_dbm

F0, FM = 910e6, 890e6
FCLK, FTX = 2 * FM, F0 + FM + 10e6
VDD = 1.8
ENABLE, STOP = 12e-9, 32e-9
START, END = STOP + 100e-9, STOP + 150e-9
PLAN = {"f0_hz": F0, "fm_hz": FM, "fclk_hz": FCLK, "ftx_hz": FTX, "band": 1, "vdd": VDD,
        "p_tx_dbm": 0.0, "enable_s": ENABLE, "stop_s": STOP, "window_start": START,
        "window_stop": END, "tone_start": END - 100e-9}


def pulses(index, time, begin, end):
    """25 % pulse of phase index at fM between begin and end."""
    phase = ((time * FM - index / 4) % 1)
    return np.where((time >= begin) & (time < end) & (phase > 0.02) & (phase < 0.23), VDD, 0.0)


def record(com_pk=0.6, tx_dbc=-30.0, en_low_ma=0.05, run_ma=6.0, stopped_ma=2.0, hold=5e-9):
    time = grid(0, END)
    data = {"time": time}
    for index in range(4):
        data[f"v(xdut.p{index})"] = pulses(index, time, ENABLE + 3e-9, STOP + hold)
        data[f"v(xdut.g{index})"] = pulses(index, time, ENABLE + 3e-9, STOP + hold)
    current = np.where(time < ENABLE, en_low_ma, np.where(time < STOP, run_ma, stopped_ma))
    data["i(vdd)"] = -1e-3 * current

    tx = np.sin(2 * np.pi * FTX * time)
    data["v(ant)"] = volts_for_dbm(tx_dbc) * np.cos(2 * np.pi * FTX * time + 0.4)
    data["v(tx)"] = 0.3 * tx
    data["v(rx)"] = 0.01 * tx
    data["v(xdut.com)"] = com_pk * tx
    for index in range(4):
        data[f"v(xdut.b{index})"] = 0.5 * com_pk * tx
    data["v(xdut.xq.rangeb)"] = np.zeros_like(time)
    data["v(xdut.xq.x0p)"] = 0.2 * tx
    data["v(xdut.xq.y0p)"] = 0.1 * tx
    return data


def figures(data, plan=PLAN):
    return clkstop.figures(plan, data, PATH)


def test_known_figures():
    result = figures(record())
    assert result["p_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["g_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["p_vdd_mw"] == pytest.approx(2.0 * VDD, rel=1e-6)
    assert result["p_en_low_mw"] == pytest.approx(0.05 * VDD, rel=1e-6)
    assert result["tx_ant_dbc"] == pytest.approx(-30.0, abs=1e-3)
    assert result["hold_ns"] == pytest.approx(5.0, abs=0.6)


def test_switch_limits_follow_the_com_swing():
    # gates at 0 V: the off switch sees COM's trough, and gate to drain is the largest pair
    result = figures(record(com_pk=0.6))
    assert result["vgs_off_max_v"] == pytest.approx(0.6, abs=1e-3)
    assert result["vterm_max_v"] == pytest.approx(0.6, abs=1e-3)
    assert result["vnode_min_v"] == pytest.approx(-0.6, abs=1e-3)
    smaller = figures(record(com_pk=0.3))
    assert smaller["vgs_off_max_v"] == pytest.approx(0.3, abs=1e-3)
    assert smaller["vnode_min_v"] == pytest.approx(-0.3, abs=1e-3)


def test_stuck_phase_shows_in_the_levels():
    data = record()
    stuck = (data["time"] > STOP)
    data["v(xdut.p1)"] = np.where(stuck, 1.4, data["v(xdut.p1)"])
    data["v(xdut.g1)"] = np.where(stuck, VDD, data["v(xdut.g1)"])
    result = figures(data)
    assert result["p_max_v"] == pytest.approx(1.4)
    assert result["g_max_v"] == pytest.approx(VDD)
    assert result["hold_ns"] == pytest.approx((END - STOP) * 1e9, abs=0.05)


def test_late_hold_is_timed_from_the_stop():
    result = figures(record(hold=60e-9))
    assert result["hold_ns"] == pytest.approx(60.0, abs=0.6)
    assert result["p_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_supply_phases_are_read_apart():
    result = figures(record(en_low_ma=0.2, run_ma=9.0, stopped_ma=1.0))
    assert result["p_en_low_mw"] == pytest.approx(0.2 * VDD, rel=1e-6)
    assert result["p_vdd_mw"] == pytest.approx(1.0 * VDD, rel=1e-6)


def test_macro_not_running_before_the_stop_fails():
    data = record()
    data["v(xdut.g2)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="g2"):
        figures(data)


@pytest.mark.parametrize("column", ["v(xdut.p2)", "v(xdut.g0)", "i(vdd)", "v(ant)", "v(xdut.b3)",
                                    "v(xdut.xq.y0p)", "time"])
def test_missing_vector_fails(column):
    data = record()
    del data[column]
    with pytest.raises(MeasureError):
        figures(data)


def test_tone_window_off_the_grid_fails():
    plan = dict(PLAN, tone_start=END - 95.3e-9)
    with pytest.raises(MeasureError):
        figures(record(), plan)


def test_deck_saves_what_the_measure_reads():
    words = []
    for line in clkstop.DECK.read_text().lower().splitlines():
        if line.startswith(".save") or (line.startswith("+") and words):
            words += line.split()[1:]
    for column in clkstop.PHASES + clkstop.GATES + ["v(ant)", "i(vdd)"]:
        assert column in words
    assert ".include benches/qnet_probe.inc" in clkstop.DECK.read_text()
