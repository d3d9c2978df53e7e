import pytest

import datasheet_runs
import range_switch
from records import ROOT, MeasureError

DUPLEX = (ROOT / "benches/duplex.sp").read_text()


def test_tx_level_replaces_the_one_power_line():
    text = datasheet_runs.tx_deck(DUPLEX, 6)
    assert ".param p_ant=-30 p_tx=6" in text
    assert ".param p_ant=-30 p_tx=0" not in text


def test_rx_run_silences_ant_and_drives_rx():
    text = datasheet_runs.rx_deck(DUPLEX)
    assert ".param p_ant=-200 p_tx=0" in text
    assert "RRX rx_src rx 50" in text and "RRX rx 0 50" not in text


def test_a_deck_without_the_line_fails():
    with pytest.raises(MeasureError):
        datasheet_runs.tx_deck("* empty\n.end\n", 0)


def test_bias_nodes_come_from_the_generated_ic():
    nodes = range_switch.bias_nodes()
    assert "xdut.xq.rng" in nodes and "xdut.xq.bias_low" in nodes
    line = range_switch.ic_line({"xdut.xq.rng": 1.8, "xdut.xq.bias_low": 0.36})
    assert line == ".ic v(xdut.xq.rng)=1.8\n+ v(xdut.xq.bias_low)=0.36"
