"""Figures of one duplex run: conversion loss, insertion loss, isolation, reverse transmission and switch stress."""
import math
import tomllib

import numpy as np

import rfpath
from records import ROOT, MeasureError, dbm, run_dir, run_post, tone, window

LIMITS = ROOT / "signoff" / "cadmus_split.limits.toml"

# threshold reference fingers and their source levels
REFERENCES = {"v(vth_m600)": -0.6, "v(vth_m300)": -0.3, "v(vth)": 0.0,
              "v(vth_p300)": 0.3, "v(vth_p600)": 0.6, "v(vth_p900)": 0.9}
PAIRS = [("gate", "drain"), ("gate", "source"), ("gate", "body"),
         ("drain", "source"), ("drain", "body"), ("source", "body")]


def job_limits(band, path=LIMITS):
    """The rows that job_db weighs, from the specification's limits: CL and IL of the band, iso and rev."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
        suffix = "low" if band == 0 else "high"
        return {"cl": rows[f"cl_{suffix}"]["max"], "il": rows[f"il_{suffix}"]["max"],
                "iso": rows["iso"]["min"], "rev": rows["rev"]["max"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: no job_db limit ({error})") from None


def return_loss(time, port, p_available_dbm, frequency):
    """Return loss of a port driven by a sine source of this available power behind 50 ohm."""
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (p_available_dbm / 10))
    source = tone(time, amplitude * np.sin(2 * math.pi * frequency * time), frequency)
    reflection = abs(2 * tone(time, port, frequency) / source - 1)
    return -20 * math.log10(max(reflection, 1e-15))


def figures(plan, data, path=None):
    return evaluate(plan, data, path)[0]


def evaluate(plan, data, path=None, plateaus=True):
    """The printed figures and the text of stress.txt; path is the RF path, by default from the netlists.

    plateaus=False leaves out the switch figures read on the gates' plateaus.
    """
    f0, fm, offset = plan["f0_hz"], plan["fm_hz"], plan["offset_hz"]
    ftx = f0 + fm + offset
    limit = job_limits(plan["band"])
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
    result["job_db"] = min(limit["cl"] - result["cl_db"], limit["il"] - result["il_db"],
                           result["iso_db"] - limit["iso"], limit["rev"] - result["rev_db"])
    result["rl_ant_db"] = return_loss(time, ant, plan["p_ant_dbm"], f0)
    result["rl_tx_db"] = return_loss(time, tx, plan["p_tx_dbm"], ftx)
    result["img_dbc"] = p_ant_image - p_ant_wanted
    result["txf_dbc"] = p_ant_tx - p_ant_wanted
    inside = (data["time"] >= plan["window_start"]) & (data["time"] < plan["window_stop"])
    result["rx_dc_mv"] = float(np.mean(rx)) * 1e3
    if plateaus:
        result.update(switch_voltages(plan, data, inside))
    stress, where = terminal_stress(data, inside, path or rfpath.rf_path())
    result.update(stress)
    return result, where


def crossings(time, signal, level):
    """Interpolated times at which a signal crosses a level, and whether each crossing rises."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    step = signal[index + 1] - signal[index]
    at = time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / step
    return at, above[index + 1]


def plateaus(time, gate, vdd, inside):
    """On and off samples of one gate, each at least one edge time (10 to 90 %) from a VDD/2 crossing.

    The coupling from the channel lifts the gate above VDD and below VSS, so we classify by time,
    not level. The edge time is the median over the gate's own edges, between 10 and 90 % of its
    own swing, because a driver that does not settle never reaches its rail.
    """
    high_side = gate > 0.5 * vdd
    if not np.any(inside & high_side) or not np.any(inside & ~high_side):
        raise MeasureError("a switch gate does not swing in the window")
    upper, lower = np.median(gate[inside & high_side]), np.median(gate[inside & ~high_side])
    middle, rising = crossings(time, gate, 0.5 * vdd)
    low, _ = crossings(time, gate, lower + 0.1 * (upper - lower))
    high, _ = crossings(time, gate, lower + 0.9 * (upper - lower))
    start, stop = time[inside][0], time[inside][-1]
    edges = []
    for at, up in zip(middle, rising):
        before, after = (low, high) if up else (high, low)
        before, after = before[before < at], after[after > at]
        if start <= at <= stop and len(before) and len(after):
            edges.append(after[0] - before[-1])
    if len(edges) < 2:
        raise MeasureError("a switch gate does not swing in the window")
    guard = float(np.median(edges))

    nearest = np.searchsorted(middle, time)
    earlier = np.abs(time - middle[np.clip(nearest - 1, 0, len(middle) - 1)])
    later = np.abs(time - middle[np.clip(nearest, 0, len(middle) - 1)])
    settled = inside & (np.minimum(earlier, later) >= guard)
    on, off = settled & high_side, settled & ~high_side
    if not on.any() or not off.any():
        raise MeasureError("a switch gate has no plateau in the window")
    return on, off


def thresholds(data, inside):
    """Threshold against source level, from the reference fingers."""
    levels, values = [], []
    for column, level in sorted(REFERENCES.items(), key=lambda item: item[1]):
        if column not in data:
            raise MeasureError(f"missing column {column}")
        trace = data[column][inside]
        value = float(np.mean(trace)) - level
        if np.ptp(trace) > 0.01 or not 0.1 < value < 1.0:
            raise MeasureError(f"threshold reference {column} did not settle ({value:.3f} V)")
        levels.append(level)
        values.append(value)
    return np.array(levels), np.array(values)


def off_gate_to_channel(gate, com, node):
    """Largest voltage of an off switch's gate over the lower of its two channel ends."""
    return float(np.max(gate - np.minimum(com, node)))


def switch_voltages(plan, data, inside):
    """Switch-node swing, and the gate-to-channel voltages of off and on switches on their gates' plateaus."""
    try:
        com = data["v(xdut.com)"]
        nodes = [data[f"v(xdut.b{index})"] for index in range(4)]
        gates = [data[f"v(xdut.g{index})"] for index in range(4)]
    except KeyError as error:
        raise MeasureError(f"missing column {error}") from None
    vdd = plan["vdd"]
    levels, values = thresholds(data, inside)

    off_max, on_min = -np.inf, np.inf
    for gate, node in zip(gates, nodes):
        if np.ptp(gate[inside]) < 0.5 * vdd:
            raise MeasureError("a switch gate does not swing in the window")
        on, off = plateaus(data["time"], gate, vdd, inside)
        off_max = max(off_max, off_gate_to_channel(gate[off], com[off], node[off]))

        # Below the lowest reference the threshold is held at its value there, which reads the
        # overdrive low. Above the highest one there is nothing to hold it to.
        channel = np.maximum(com[on], node[on])
        if np.max(channel) > levels[-1]:
            raise MeasureError(f"an on switch's channel reaches {np.max(channel):.2f} V, above the "
                               f"highest threshold reference ({levels[-1]:.1f} V)")
        overdrive = gate[on] - channel - np.interp(channel, levels, values)
        on_min = min(on_min, float(np.min(overdrive)))
    return {
        "vb_pk_v": max(float(np.max(np.abs(node[inside]))) for node in nodes),
        "vgs_off_max_v": off_max,
        "vov_on_min_v": on_min,
        "vth_v": float(values[list(levels).index(0.0)]),
    }


def terminal_stress(data, inside, path):
    """Largest voltage between two terminals of an RF-path nfet_01v8, the lowest RF-path node, and
    the text of stress.txt that names them."""
    missing = [column for column in path.columns() if column not in data]
    if missing:
        raise MeasureError(f"missing column {missing[0]} (and {len(missing) - 1} more): "
                           "benches/qnet_probe.inc is older than the cs_qnet netlist")
    time = data["time"][inside]

    def trace(column):
        return data[column][inside] if column else np.zeros(len(time))

    worst = {}
    for switch in path.switches:
        for first, second in PAIRS:
            difference = trace(switch.terminals[first]) - trace(switch.terminals[second])
            index = int(np.argmax(np.abs(difference)))
            if switch.name not in worst or abs(difference[index]) > abs(worst[switch.name][2]):
                worst[switch.name] = (first, second, float(difference[index]), time[index], switch)
    lowest = {}
    for node in path.nodes:
        values = trace(node)
        index = int(np.argmin(values))
        lowest[node] = (float(values[index]), time[index])
    device = max(worst, key=lambda name: abs(worst[name][2]))
    node = min(lowest, key=lambda name: lowest[name][0])

    first, second, peak, at, switch = worst[device]
    names = {terminal: column or "VSS" for terminal, column in switch.terminals.items()}
    lines = [f"Largest voltage between two terminals of an RF-path nfet_01v8: {abs(peak):.3f} V",
             f"{device}, {first} to {second}: {names[first]} - {names[second]} = {peak:+.3f} V "
             f"at {at * 1e9:.3f} ns", "",
             f"Lowest RF-path node voltage: {lowest[node][0]:.3f} V",
             f"{node} at {lowest[node][1] * 1e9:.3f} ns", "",
             f"{'Device':26s}{'Pair':20s}{'Voltage':>11s}{'At':>14s}"]
    for name in sorted(worst, key=lambda name: -abs(worst[name][2])):
        first, second, peak, at, _ = worst[name]
        lines.append(f"{name:26s}{first + ' to ' + second:20s}{peak:+9.3f} V{at * 1e9:11.3f} ns")
    lines += ["", f"{'Node':26s}{'Lowest':>11s}{'At':>14s}"]
    for name in sorted(lowest, key=lambda name: lowest[name][0]):
        lines.append(f"{name:26s}{lowest[name][0]:+9.3f} V{lowest[name][1] * 1e9:11.3f} ns")
    figures = {"vterm_max_v": abs(worst[device][2]), "vnode_min_v": lowest[node][0]}
    return figures, "\n".join(lines) + "\n"


def post(plan, data):
    result, where = evaluate(plan, data)
    (run_dir() / "stress.txt").write_text(where)
    return result


if __name__ == "__main__":
    run_post("duplex", post)
