"""Bench-clock cycles from power-up, and from EN rising, to the correct quadrature sequence."""
import numpy as np

from records import MeasureError, run_post

PERIODS = 4


def rising_edges(time, signal, level):
    high = signal > level
    index = np.nonzero(~high[:-1] & high[1:])[0]
    return [time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
            for i in index]


def first_good_period(time, gates, level, period, start):
    """Start time of the first of PERIODS correct fM periods after start, or None.

    A correct period begins on a G0 rising edge, has G0, G1, G2 and G3 rise in that order and
    nothing else rise, never has two gates above the level at once, and lasts one fM period
    within 10 %.
    """
    keep = time >= start
    time = time[keep]
    gates = [gate[keep] for gate in gates]
    together = sum((gate > level).astype(int) for gate in gates)
    edges = sorted((t, index) for index, gate in enumerate(gates)
                   for t in rising_edges(time, gate, level))

    def clean(t_from, t_to):
        inside = (time >= t_from) & (time < t_to)
        return not np.any(together[inside] > 1)

    for k, (t_first, index) in enumerate(edges):
        if index != 0 or k + 4 * PERIODS >= len(edges):
            continue
        run = edges[k:k + 4 * PERIODS + 1]
        order_ok = all(run[j][1] == j % 4 for j in range(4 * PERIODS + 1))
        lengths = [run[4 * (p + 1)][0] - run[4 * p][0] for p in range(PERIODS)]
        length_ok = all(abs(length - period) < 0.1 * period for length in lengths)
        if order_ok and length_ok and clean(t_first, run[-1][0]):
            return t_first
    return None


def figures(plan, data):
    names = [f"v(xdut.g{i})" for i in range(4)]
    for name in names:
        if name not in data:
            raise MeasureError(f"{name} missing from the record")
    time = data["time"]
    gates = [data[name] for name in names]
    level = plan["vdd"] / 2
    period = 1.0 / plan["fm_hz"]
    clock = plan["fclk_hz"]

    # Where the sequence never appears, the count is the rest of the record: a lower bound that
    # fails the row, and sequence_found says so.
    counts, found_both = [], 1
    for label, stop in (("power_up", plan["enable_s"]), ("enable", time[-1])):
        start = plan[f"{label}_s"]
        found = first_good_period(time[time < stop], [gate[time < stop] for gate in gates], level, period, start)
        if found is None:
            found_both = 0
            found = stop
        counts.append((found - start) * clock)
    return {"cycles": max(counts), "cycles_power_up": counts[0], "cycles_enable": counts[1],
            "sequence_found": found_both}


if __name__ == "__main__":
    run_post("startup", figures)
