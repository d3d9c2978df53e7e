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
    switch_nodes = [data[name] for name in data if name.startswith("v(xdut.b")]
    if len(switch_nodes) != 4:
        raise MeasureError("expected the four switch nodes v(xdut.b0..b3)")
    inside = (data["time"] >= plan["window_start"]) & (data["time"] < plan["window_stop"])
    result["vb_pk_v"] = max(float(np.max(np.abs(node[inside]))) for node in switch_nodes)
    return result


if __name__ == "__main__":
    run_post("duplex", figures)
