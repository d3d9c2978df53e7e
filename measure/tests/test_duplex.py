import subprocess
import sys

import numpy as np
import pytest

import duplex
import rfpath
from records import MeasureError, ROOT
from signals import PATH, grid, volts_for_dbm

F0, FM, OFFSET = 910e6, 890e6, 10e6
START, STOP = 60e-9, 160e-9
VDD, VTH = 1.8, 0.45

# threshold against source level: flat unless a test gives the body effect
FLAT = {level: VTH for level in duplex.REFERENCES.values()}
BODY = {-0.6: 0.36, -0.3: 0.41, 0.0: 0.45, 0.3: 0.50, 0.6: 0.55, 0.9: 0.59}


def plan(band=1, offset=OFFSET):
    return {"f0_hz": F0, "fm_hz": FM, "offset_hz": offset, "band": band, "vdd": 1.8,
            "p_ant_dbm": -30.0, "p_tx_dbm": 0.0, "window_start": START, "window_stop": STOP}


def figures(data, **settings):
    return duplex.figures(plan(**settings), data, PATH)


def gate(index, time, high=VDD, overshoot=0.0):
    """25 % pulse of path index at fM, with straight 40 ps edges and a bump at each end of the pulse."""
    period = 1 / FM
    phase = ((time / period - index / 4) % 1) * period
    edge = 40e-12
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((period / 4 - phase) / edge, 0, 1)
    bumps = np.exp(-((phase - edge) / 15e-12) ** 2) + np.exp(-((phase - period / 4 + edge) / 15e-12) ** 2)
    return high * np.minimum(rise, fall) + overshoot * bumps


def record(cl=6.0, il=7.0, iso=30.0, rev=-15.0, supply_ma=7.0, image_dbc=-10.0, offset=OFFSET,
           com_pk=0.3, rx_dc=0.0, tx_dbc=-20.0, thresholds=FLAT):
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
    for column, level in duplex.REFERENCES.items():
        data[column] = np.full_like(time, level + thresholds[level])
    for index in range(4):
        data[f"v(xdut.b{index})"] = 0.1 * (index + 1) * np.sin(2 * np.pi * F0 * time)
        data[f"v(xdut.g{index})"] = gate(index, time)

    # band switch off in the high band, its nodes at a small swing about 0 V
    data["v(xdut.xq.rangeb)"] = np.zeros_like(time)
    data["v(xdut.xq.x0p)"] = 0.2 * np.sin(2 * np.pi * F0 * time)
    data["v(xdut.xq.y0p)"] = 0.1 * np.sin(2 * np.pi * F0 * time)
    return data


def still_channel(data, level):
    """COM and every switch node held at one level."""
    for column in ["v(xdut.com)"] + [f"v(xdut.b{index})" for index in range(4)]:
        data[column] = np.full_like(data["time"], level)
    return data


def test_known_figures():
    result = figures(record())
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
    # VDD sees VDD - 0.4 V at the crest, less the 0.45 V threshold, which the flat reference
    # table holds at every channel level, so the plateau reading keeps the old answers
    result = figures(record())
    assert result["vgs_off_max_v"] == pytest.approx(0.4, abs=0.04)
    assert result["vov_on_min_v"] == pytest.approx(VDD - 0.4 - VTH, abs=0.04)
    assert result["vth_v"] == pytest.approx(VTH)


def test_com_swing_sets_the_limits_when_larger():
    result = figures(record(com_pk=0.8))
    assert result["vgs_off_max_v"] == pytest.approx(0.8, abs=0.04)
    assert result["vov_on_min_v"] == pytest.approx(VDD - 0.8 - VTH, abs=0.04)


def test_gate_plateau_below_vdd_is_still_on():
    data = record()
    for index in range(4):
        data[f"v(xdut.g{index})"] = gate(index, data["time"], high=1.5)
    result = figures(data)
    assert result["vov_on_min_v"] == pytest.approx(1.5 - 0.4 - VTH, abs=0.04)


def test_stuck_gate_fails():
    data = record()
    data["v(xdut.g1)"] = np.full_like(data["time"], 0.02)
    with pytest.raises(MeasureError):
        figures(data)


def test_rx_dc_level():
    result = figures(record(rx_dc=0.0219))
    assert result["rx_dc_mv"] == pytest.approx(21.9, abs=0.01)


def test_unsettled_threshold_reference_fails():
    data = record()
    data["v(vth)"] = np.linspace(0, 0.5, len(data["time"]))
    with pytest.raises(MeasureError):
        figures(data)


def test_missing_gate_fails():
    data = record()
    del data["v(xdut.g2)"]
    with pytest.raises(MeasureError):
        figures(data)


def test_factor_of_two_in_rx_shows():
    result = figures(record(cl=6.0 - 6.0206))
    assert result["cl_db"] == pytest.approx(-0.0206, abs=1e-3)


def test_job_picks_the_worst_margin_in_either_order():
    low_band = figures(band=0, data=record(cl=6.5, il=5.0))
    assert low_band["job_db"] == pytest.approx(0.5, abs=1e-3)
    swapped = figures(band=0, data=record(cl=5.0, il=6.5))
    assert swapped["job_db"] == pytest.approx(0.5, abs=1e-3)
    isolation = figures(record(iso=25.4, rev=-10.9))
    assert isolation["job_db"] == pytest.approx(0.4, abs=1e-3)
    reverse = figures(record(iso=25.9, rev=-10.4))
    assert reverse["job_db"] == pytest.approx(0.4, abs=1e-3)


def test_job_limit_missing_from_the_configuration_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "cl_low"\nmax = 7\n')
    with pytest.raises(MeasureError):
        duplex.job_limits(0, limits)


def test_return_loss_of_a_matched_and_a_mismatched_port():
    time = grid(0, STOP)
    source = volts_for_dbm(-30.0) * 2 * np.sin(2 * np.pi * F0 * time)
    window = (time >= START) & (time < STOP)
    matched = duplex.return_loss(time[window], 0.5 * source[window], -30.0, F0)
    assert matched > 100
    # a 100 ohm load divides the source by 1.5: reflection 1/3, 9.54 dB
    high = duplex.return_loss(time[window], source[window] * 2 / 3, -30.0, F0)
    assert high == pytest.approx(9.54, abs=0.01)


def test_tx_at_its_own_frequency_at_ant():
    result = figures(record(tx_dbc=-13.0))
    assert result["txf_dbc"] == pytest.approx(-13.0, abs=1e-3)

    # TX 6 dB above the wanted tone must read positive, and twice the amplitude 6.02 dB higher
    above = figures(record(tx_dbc=6.0))
    assert above["txf_dbc"] == pytest.approx(6.0, abs=1e-3)
    doubled = figures(record(tx_dbc=-13.0 + 6.0206))
    assert doubled["txf_dbc"] - result["txf_dbc"] == pytest.approx(6.0206, abs=1e-3)


def test_tx_at_ant_follows_the_offset():
    result = figures(offset=-10e6, data=record(tx_dbc=-16.0, offset=-10e6))
    assert result["txf_dbc"] == pytest.approx(-16.0, abs=1e-3)


def test_reverse_transmission_keeps_its_sign():
    result = figures(record(rev=-12.0))
    assert result["rev_db"] < 0


def test_upper_edge_offset_reads_the_other_bins():
    result = figures(offset=-10e6, data=record(iso=28.0, offset=-10e6))
    assert result["iso_db"] == pytest.approx(28.0, abs=1e-3)


def test_swapped_ports_show():
    data = record()
    data["v(rx)"], data["v(ant)"] = data["v(ant)"], data["v(rx)"]
    result = figures(data)
    assert result["cl_db"] > 60


@pytest.mark.parametrize("column", ["v(xdut.b3)", "v(vth_p600)"])
def test_missing_switch_node_or_threshold_reference_fails(column):
    data = record()
    del data[column]
    with pytest.raises(MeasureError):
        figures(data)


def test_missing_column_fails():
    data = record()
    del data["i(vdd)"]
    with pytest.raises(KeyError):
        figures(data)


def test_short_record_fails():
    data = record()
    keep = data["time"] < 120e-9
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError):
        figures(data)


def test_gate_overshoot_leaves_the_plateau_figures():
    # channel at 0 V, so every on sample reads VDD - VTH; the old reading near the gate's own
    # maximum took the 0.2 V bumps and printed 1.55 V
    data = still_channel(record(), 0.0)
    for index in range(4):
        data[f"v(xdut.g{index})"] = gate(index, data["time"], overshoot=0.2)
    assert max(np.max(data[f"v(xdut.g{index})"]) for index in range(4)) == pytest.approx(VDD + 0.2, abs=0.01)
    result = figures(data)
    assert result["vov_on_min_v"] == pytest.approx(VDD - VTH, abs=1e-6)
    assert result["vgs_off_max_v"] == pytest.approx(0.0, abs=1e-6)


def test_gate_overshoot_with_a_swinging_channel():
    plain = figures(record())
    data = record()
    for index in range(4):
        data[f"v(xdut.g{index})"] = gate(index, data["time"], overshoot=0.2)
    assert figures(data)["vov_on_min_v"] == pytest.approx(plain["vov_on_min_v"], abs=0.01)


def test_on_switch_threshold_at_the_channel_level():
    # 0.5 V lies two thirds of the way from the 0.3 V finger (0.50 V) to the 0.6 V one (0.55 V)
    result = figures(still_channel(record(thresholds=BODY), 0.5))
    assert result["vov_on_min_v"] == pytest.approx(VDD - 0.5 - 0.5333, abs=1e-3)
    assert result["vth_v"] == pytest.approx(0.45, abs=1e-9)

    # below VSS the threshold falls: -0.2 V reads 0.4233 V from the -0.3 V and 0 V fingers
    below = figures(still_channel(record(thresholds=BODY), -0.2))
    assert below["vov_on_min_v"] == pytest.approx(VDD + 0.2 - 0.4233, abs=1e-3)
    assert below["vgs_off_max_v"] == pytest.approx(0.2, abs=1e-6)


def test_channel_above_the_threshold_references_fails():
    with pytest.raises(MeasureError):
        figures(still_channel(record(), 1.0))


def test_band_switch_gate_to_drain_sets_the_stress():
    # band switch on (gate at VDD) with its drain swinging 0.8 V below VSS: 2.6 V from gate to drain,
    # above the path switches' 2.2 V (G3 at VDD over B3's -0.4 V trough)
    data = record()
    data["v(xdut.xq.rangeb)"] = np.full_like(data["time"], VDD)
    data["v(xdut.xq.x0p)"] = 0.8 * np.cos(2 * np.pi * 10e6 * data["time"])
    result, where = duplex.evaluate(plan(), data, PATH)
    assert result["vterm_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert "xdut.xq.xm0p, gate to drain" in where and "+2.600 V" in where


def test_path_switch_sets_the_stress():
    # B2 held at -0.8 V under G2's 1.8 V plateau reads 2.6 V, above the band switch's 2.0 V
    data = record()
    data["v(xdut.b2)"] = np.full_like(data["time"], -0.8)
    data["v(xdut.xq.rangeb)"] = np.full_like(data["time"], VDD)
    data["v(xdut.xq.x0p)"] = 0.2 * np.cos(2 * np.pi * 10e6 * data["time"])
    result, where = duplex.evaluate(plan(), data, PATH)
    assert result["vterm_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert "path switch 2, gate to source" in where


def test_stress_reads_either_sign():
    # an off band switch with drain and source held at VDD and the gate 0.1 V below VSS: the drain's
    # 2.3 V crest is 2.4 V above the gate, more than its 2.3 V to the body
    data = record()
    data["v(xdut.xq.rangeb)"] = np.full_like(data["time"], -0.1)
    data["v(xdut.xq.x0p)"] = 1.8 + 0.5 * np.cos(2 * np.pi * 10e6 * data["time"])
    data["v(xdut.xq.y0p)"] = np.full_like(data["time"], 1.8)
    result, where = duplex.evaluate(plan(), data, PATH)
    assert result["vterm_max_v"] == pytest.approx(2.4, abs=1e-6)
    assert "xdut.xq.xm0p, gate to drain" in where and "-2.400 V" in where


def test_lowest_node_in_either_place():
    at_com, where = duplex.evaluate(plan(), record(com_pk=0.8), PATH)
    assert at_com["vnode_min_v"] == pytest.approx(-0.8, abs=0.01)
    assert "Lowest RF-path node voltage: -0.8" in where and "\nv(xdut.com) at" in where

    data = record()
    data["v(xdut.xq.y0p)"] = -0.3 - 0.6 * np.cos(2 * np.pi * 10e6 * data["time"])
    in_network, where = duplex.evaluate(plan(), data, PATH)
    assert in_network["vnode_min_v"] == pytest.approx(-0.9, abs=1e-6)
    assert "\nv(xdut.xq.y0p) at" in where


def test_missing_band_switch_column_fails():
    data = record()
    del data["v(xdut.xq.y0p)"]
    with pytest.raises(MeasureError, match="qnet_probe"):
        figures(data)


QNET_NETLIST = """\
** sch_path: cs_qnet.sch
.subckt cs_qnet B0 B1 B2 B3 ANT RANGE VDD VSS
XMRN1 rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XL0 B0 VSS ind_q10 l={l_if} fa=400e6 fb=960e6
XC0PA B0 x0p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XM0P x0p rangeb y0p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XC0PB y0p VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR0PX rng x0p VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XLA st ANT ind_q10 l={l_a} fa=400e6 fb=960e6
XMAN ANT rng yan VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=8
.ends
"""


def test_band_switches_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cs_qnet.spice"
    netlist.write_text(QNET_NETLIST)
    path = rfpath.rf_path(qnet=netlist)
    band = {switch.name: switch.terminals for switch in path.switches if not switch.name.startswith("path")}
    assert band == {
        "xdut.xq.xm0p": {"drain": "v(xdut.xq.x0p)", "gate": "v(xdut.xq.rangeb)",
                         "source": "v(xdut.xq.y0p)", "body": None},
        "xdut.xq.xman": {"drain": "v(ant)", "gate": "v(xdut.xq.rng)", "source": "v(xdut.xq.yan)", "body": None},
    }
    assert path.switches[2].terminals == {"drain": "v(xdut.com)", "gate": "v(xdut.g2)",
                                          "source": "v(xdut.b2)", "body": None}
    assert set(path.nodes) == {"v(xdut.com)", "v(xdut.b0)", "v(xdut.b1)", "v(xdut.b2)", "v(xdut.b3)",
                               "v(ant)", "v(tx)", "v(rx)", "v(xdut.xq.x0p)", "v(xdut.xq.y0p)",
                               "v(xdut.xq.st)", "v(xdut.xq.yan)"}


def test_probe_include_lists_every_column(tmp_path):
    netlist = tmp_path / "cs_qnet.spice"
    netlist.write_text(QNET_NETLIST)
    out = tmp_path / "qnet_probe.inc"
    subprocess.run([sys.executable, str(ROOT / "benches/qnet_probe.py"), str(netlist), str(out)], check=True)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* Written by benches/qnet_probe.py")
    saved = " ".join(line.lstrip("+") for line in lines if not line.startswith("*")).split()
    assert saved[0] == ".save"
    assert saved[1:] == rfpath.rf_path(qnet=netlist).columns()


def test_netlist_without_band_switches_fails(tmp_path):
    netlist = tmp_path / "cs_qnet.spice"
    netlist.write_text(".subckt cs_qnet B0 B1 B2 B3 ANT RANGE VDD VSS\nXL0 B0 VSS ind_q10 l=1n\n.ends\n")
    with pytest.raises(MeasureError):
        rfpath.rf_path(qnet=netlist)
