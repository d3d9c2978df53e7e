"""Figures of one clkstop run: the macro's state once the bench clock has stopped under TX, and its supply with EN low."""
import numpy as np

import rfpath
from duplex import off_gate_to_channel, terminal_stress
from records import ROOT, MeasureError, dbm, run_dir, run_post, tone, window

DECK = ROOT / "benches/clkstop.sp"
PHASES = [f"v(xdut.p{index})" for index in range(4)]
GATES = [f"v(xdut.g{index})" for index in range(4)]

# a switch starts to conduct with its gate at 0.15 V while TX pulls COM to its trough
CONDUCTS = 0.15

# spans read before EN rises and before the clock stops
EN_LOW_SPAN = 5e-9
RUN_SPAN = 10e-9


def columns(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"missing column {missing[0]}")
    return [data[name] for name in names]


def rising_count(signal, level):
    above = signal > level
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def supply_mw(time, current, vdd, start, stop):
    _, cut = window(time, current, start=start, stop=stop)
    return -float(np.mean(cut)) * vdd * 1e3


def evaluate(plan, data, path=None):
    """The printed figures and the text of stress.txt; path is the RF path, by default from the netlists."""
    time = data.get("time")
    if time is None:
        raise MeasureError("missing column time")
    ant, supply, com = columns(data, ["v(ant)", "i(vdd)", "v(xdut.com)"])
    phases, gates = columns(data, PHASES), columns(data, GATES)
    nodes = columns(data, [f"v(xdut.b{index})" for index in range(4)])
    vdd, fclk = plan["vdd"], plan["fclk_hz"]
    stopped = (time >= plan["window_start"]) & (time < plan["window_stop"])

    # the macro must have been running when the clock stopped
    running = (time >= plan["stop_s"] - RUN_SPAN) & (time < plan["stop_s"])
    for name, gate in zip(GATES, gates):
        if rising_count(gate[running], vdd / 2) < 0.5 * RUN_SPAN * plan["fm_hz"]:
            raise MeasureError(f"{name} was not switching before the clock stopped")

    # supply with EN low, over whole clock cycles just before EN rises
    span = np.floor(EN_LOW_SPAN * fclk) / fclk
    result = {
        "p_max_v": max(float(np.max(phase[stopped])) for phase in phases),
        "g_max_v": max(float(np.max(gate[stopped])) for gate in gates),
        "p_vdd_mw": supply_mw(time, supply, vdd, plan["window_start"], plan["window_stop"]),
        "p_en_low_mw": supply_mw(time, supply, vdd, plan["enable_s"] - span, plan["enable_s"]),
    }

    # last P above the conduction level after the stop, or the rest of the record if it never falls
    after = time >= plan["stop_s"]
    high = np.zeros(len(time), dtype=bool)
    for phase in phases:
        high |= phase > CONDUCTS
    high &= after
    last = time[np.nonzero(high)[0][-1]] if high.any() else plan["stop_s"]
    result["hold_ns"] = (last - plan["stop_s"]) * 1e9

    cut_time, cut_ant = window(time, ant, start=plan["tone_start"], stop=plan["window_stop"])
    result["tx_ant_dbc"] = dbm(tone(cut_time, cut_ant, plan["ftx_hz"])) - plan["p_tx_dbm"]

    result["vgs_off_max_v"] = max(off_gate_to_channel(gate[stopped], com[stopped], node[stopped])
                                  for gate, node in zip(gates, nodes))
    stress, where = terminal_stress(data, stopped, path or rfpath.rf_path(deck=DECK))
    result.update(stress)
    return result, where


def figures(plan, data, path=None):
    return evaluate(plan, data, path)[0]


def post(plan, data):
    result, where = evaluate(plan, data)
    (run_dir() / "stress.txt").write_text(where)
    return result


if __name__ == "__main__":
    run_post("clkstop", post)
