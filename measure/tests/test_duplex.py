import numpy as np
import pytest

import duplex
from records import MeasureError
from signals import grid, volts_for_dbm

F0, FM, OFFSET = 910e6, 890e6, 10e6
START, STOP = 60e-9, 160e-9
VDD, VTH = 1.8, 0.45


def plan(band=1, offset=OFFSET):
    return {"f0_hz": F0, "fm_hz": FM, "offset_hz": offset, "band": band, "vdd": 1.8,
            "p_ant_dbm": -30.0, "p_tx_dbm": 0.0, "window_start": START, "window_stop": STOP}


def gate(index, time, high=VDD):
    """25 % pulse of path index at fM, with straight 40 ps edges."""
    period = 1 / FM
    phase = ((time / period - index / 4) % 1) * period
    edge = 40e-12
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((period / 4 - phase) / edge, 0, 1)
    return high * np.minimum(rise, fall)


def record(cl=6.0, il=7.0, iso=30.0, rev=-15.0, supply_ma=7.0, image_dbc=-10.0, offset=OFFSET,
           com_pk=0.3, rx_dc=0.0, tx_dbc=-20.0):
    time = grid(0, STOP)
    ftx = F0 + FM + offset

    def wave(dbm_level, frequency, phase=0.3):
        return volts_for_dbm(dbm_level) * np.cos(2 * np.pi * frequency * time + phase)

    rx = wave(-30 - cl, F0 - FM) + wave(-iso, ftx - 2 * FM) + rx_dc
    ant = wave(-il, F0 + offset) + wave(-il + image_dbc, 2 * FM - F0 - offset) + 0.01 * np.cos(2 * np.pi * F0 * time)
    ant += wave(-il + tx_dbc, ftx, phase=1.1)
    tx = wave(-30 + rev, F0 + FM) + 0.3 * np.cos(2 * np.pi * ftx * time)
    data = {"time": time, "v(ant)": ant, "v(rx)": rx, "v(tx)": tx,
            "i(vdd)": np.full_like(time, -supply_ma * 1e-3)}
    data["v(xdut.com)"] = com_pk * np.sin(2 * np.pi * ftx * time)
    data["v(vth)"] = np.full_like(time, VTH)
    for index in range(4):
        data[f"v(xdut.b{index})"] = 0.1 * (index + 1) * np.sin(2 * np.pi * F0 * time)
        data[f"v(xdut.g{index})"] = gate(index, time)
    return data


def test_known_figures():
    result = duplex.figures(plan(), record())
    assert result["cl_db"] == pytest.approx(6.0, abs=1e-3)
    assert result["il_db"] == pytest.approx(7.0, abs=1e-3)
    assert result["iso_db"] == pytest.approx(30.0, abs=1e-3)
    assert result["rev_db"] == pytest.approx(-15.0, abs=1e-3)
    assert result["p_clk_mw"] == pytest.approx(7.0 * 1.8, rel=1e-6)
    assert result["img_dbc"] == pytest.approx(-10.0, abs=1e-3)
    assert result["txf_dbc"] == pytest.approx(-20.0, abs=1e-3)
    assert result["vb_pk_v"] == pytest.approx(0.4, rel=1e-3)
    assert result["job_db"] == pytest.approx(1.0, abs=1e-3)
    assert result["rx_dc_mv"] == pytest.approx(0.0, abs=1e-3)


def test_gate_to_channel_voltages():
    # B3 dips to -0.4 V and COM to -0.3 V: an off gate at 0 V sees +0.4 V, an on gate at
    # VDD sees VDD - 0.4 V at the crest, less the 0.45 V threshold
    result = duplex.figures(plan(), record())
    assert result["vgs_off_max_v"] == pytest.approx(0.4, abs=0.04)
    assert result["vov_on_min_v"] == pytest.approx(VDD - 0.4 - VTH, abs=0.04)
    assert result["vth_v"] == pytest.approx(VTH)


def test_com_swing_sets_the_limits_when_larger():
    result = duplex.figures(plan(), record(com_pk=0.8))
    assert result["vgs_off_max_v"] == pytest.approx(0.8, abs=0.04)
    assert result["vov_on_min_v"] == pytest.approx(VDD - 0.8 - VTH, abs=0.04)


def test_gate_plateau_below_vdd_is_still_on():
    data = record()
    for index in range(4):
        data[f"v(xdut.g{index})"] = gate(index, data["time"], high=1.5)
    result = duplex.figures(plan(), data)
    assert result["vov_on_min_v"] == pytest.approx(1.5 - 0.4 - VTH, abs=0.04)


def test_stuck_gate_fails():
    data = record()
    data["v(xdut.g1)"] = np.full_like(data["time"], 0.02)
    with pytest.raises(MeasureError):
        duplex.figures(plan(), data)


def test_rx_dc_level():
    result = duplex.figures(plan(), record(rx_dc=0.0219))
    assert result["rx_dc_mv"] == pytest.approx(21.9, abs=0.01)


def test_unsettled_threshold_reference_fails():
    data = record()
    data["v(vth)"] = np.linspace(0, 0.5, len(data["time"]))
    with pytest.raises(MeasureError):
        duplex.figures(plan(), data)


def test_missing_gate_fails():
    data = record()
    del data["v(xdut.g2)"]
    with pytest.raises(MeasureError):
        duplex.figures(plan(), data)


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


def test_tx_at_its_own_frequency_at_ant():
    result = duplex.figures(plan(), record(tx_dbc=-13.0))
    assert result["txf_dbc"] == pytest.approx(-13.0, abs=1e-3)

    # TX 6 dB above the wanted tone must read positive, and twice the amplitude 6.02 dB higher
    above = duplex.figures(plan(), record(tx_dbc=6.0))
    assert above["txf_dbc"] == pytest.approx(6.0, abs=1e-3)
    doubled = duplex.figures(plan(), record(tx_dbc=-13.0 + 6.0206))
    assert doubled["txf_dbc"] - result["txf_dbc"] == pytest.approx(6.0206, abs=1e-3)


def test_tx_at_ant_follows_the_offset():
    result = duplex.figures(plan(offset=-10e6), record(tx_dbc=-16.0, offset=-10e6))
    assert result["txf_dbc"] == pytest.approx(-16.0, abs=1e-3)


def test_reverse_transmission_keeps_its_sign():
    result = duplex.figures(plan(), record(rev=-12.0))
    assert result["rev_db"] < 0


def test_upper_edge_offset_reads_the_other_bins():
    result = duplex.figures(plan(offset=-10e6), record(iso=28.0, offset=-10e6))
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
    keep = data["time"] < 120e-9
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError):
        duplex.figures(plan(), data)
