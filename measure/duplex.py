"""Figures of one duplex run: conversion loss, insertion loss, isolation, reverse transmission."""
import numpy as np

from records import MeasureError, dbm, run_post, tone, window


def figures(plan, data):
    f0, fm, offset = plan["f0_hz"], plan["fm_hz"], plan["offset_hz"]
    ftx = f0 + fm + offset
    limit = 7.0 if plan["band"] == 0 else 8.0
    time, ant, rx, tx, supply = window(
        data["time"], data["v(ant)"], data["v(rx)"], data["v(tx)"], data["i(vdd)"],
        start=plan["window_start"], stop=plan["window_stop"])

    p_rx_wanted = dbm(tone(time, rx, f0 - fm))
    p_rx_leak = dbm(tone(time, rx, ftx - 2 * fm))
    p_ant_wanted = dbm(tone(time, ant, f0 + offset))
    p_ant_image = dbm(tone(time, ant, 2 * fm - f0 - offset))
    p_ant_tx = dbm(tone(time, ant, ftx))
    p_tx_reverse = dbm(tone(time, tx, f0 + fm))

    result = {
        "cl_db": plan["p_ant_dbm"] - p_rx_wanted,
        "il_db": plan["p_tx_dbm"] - p_ant_wanted,
        "iso_db": plan["p_tx_dbm"] - p_rx_leak,
        "rev_db": p_tx_reverse - plan["p_ant_dbm"],
        "p_clk_mw": -np.mean(supply) * plan["vdd"] * 1e3,
    }
    result["job_db"] = min(limit - result["cl_db"], limit - result["il_db"],
                           result["iso_db"] - 25.0, -10.0 - result["rev_db"])
    result["img_dbc"] = p_ant_image - p_ant_wanted
    result["txf_dbc"] = p_ant_tx - p_ant_wanted
    inside = (data["time"] >= plan["window_start"]) & (data["time"] < plan["window_stop"])
    result["rx_dc_mv"] = float(np.mean(rx)) * 1e3
    result.update(switch_voltages(plan, data, inside))
    return result


def switch_voltages(plan, data, inside):
    """Switch-node swing and the gate-to-channel voltages of off and on switches in the window."""
    try:
        com = data["v(xdut.com)"][inside]
        nodes = [data[f"v(xdut.b{index})"][inside] for index in range(4)]
        gates = [data[f"v(xdut.g{index})"][inside] for index in range(4)]
        threshold = data["v(vth)"][inside]
    except KeyError as error:
        raise MeasureError(f"missing column {error}") from None
    vdd = plan["vdd"]
    vth = float(np.mean(threshold))
    if np.ptp(threshold) > 0.01 or not 0.1 < vth < 1.0:
        raise MeasureError(f"threshold reference did not settle ({vth:.3f} V)")

    off_max, on_min = -np.inf, np.inf
    for gate, node in zip(gates, nodes):
        # each gate's own plateaus, because a driver that does not settle never reaches its rail
        off = gate < np.min(gate) + 0.02 * vdd
        on = gate > np.max(gate) - 0.02 * vdd
        if np.max(gate) - np.min(gate) < 0.5 * vdd:
            raise MeasureError("a switch gate does not swing in the window")
        off_max = max(off_max, float(np.max(gate[off] - np.minimum(com[off], node[off]))))
        on_min = min(on_min, float(np.min(gate[on] - np.maximum(com[on], node[on]))))
    return {
        "vb_pk_v": max(float(np.max(np.abs(node))) for node in nodes),
        "vgs_off_max_v": off_max,
        "vov_on_min_v": on_min - vth,
        "vth_v": vth,
    }


if __name__ == "__main__":
    run_post("duplex", figures)
