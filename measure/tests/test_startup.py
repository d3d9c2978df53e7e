import numpy as np
import pytest

import startup
from records import MeasureError
from signals import grid

FM = 890e6
FCLK = 2 * FM
PLAN = {"fm_hz": FM, "fclk_hz": FCLK, "vdd": 1.8, "power_up_s": 0.0, "enable_s": 50e-9}


def gates(time, begin, order=(0, 1, 2, 3), stop=None, overlap=False):
    """Ideal 25 % gates that start at begin; order maps quarter slot to gate index."""
    period = 1 / FM
    phase = ((time - begin) % period) / period
    running = time >= begin
    if stop is not None:
        running &= time < stop
    waves = [np.zeros_like(time) for _ in range(4)]
    for slot, index in enumerate(order):
        low, high = slot / 4 + 0.02, (slot + 1) / 4 - 0.02
        if overlap:
            high += 0.1
        on = running & (phase > low) & (phase < high)
        waves[index] = np.where(on, 1.8, 0.0)
    return waves


def record(first, second, **options):
    time = grid(0, 80e-9, 5e-12)
    before = gates(time, first, stop=40e-9, **options)
    after = gates(time, second, **options)
    data = {"time": time}
    for index in range(4):
        data[f"v(xdut.g{index})"] = np.where(time < 45e-9, before[index], after[index])
    return data


def test_counts_cycles_from_each_start():
    result = startup.figures(PLAN, record(5e-9, 55e-9))
    assert result["cycles_power_up"] == pytest.approx(5e-9 * FCLK, rel=0.02)
    assert result["cycles_enable"] == pytest.approx(5e-9 * FCLK, rel=0.02)


def test_worse_start_is_taken_in_either_order():
    slow_power = startup.figures(PLAN, record(8e-9, 53e-9))
    assert slow_power["cycles"] == pytest.approx(8e-9 * FCLK, rel=0.02)
    slow_enable = startup.figures(PLAN, record(3e-9, 58e-9))
    assert slow_enable["cycles"] == pytest.approx(8e-9 * FCLK, rel=0.02)


def test_reversed_order_never_counts():
    data = record(5e-9, 55e-9)
    data["v(xdut.g1)"], data["v(xdut.g3)"] = data["v(xdut.g3)"], data["v(xdut.g1)"]
    result = startup.figures(PLAN, data)
    assert result["sequence_found"] == 0
    assert result["cycles_power_up"] == pytest.approx(50e-9 * FCLK, rel=1e-3)
    assert result["cycles"] > 20


def test_overlapping_gates_never_count():
    result = startup.figures(PLAN, record(5e-9, 55e-9, overlap=True))
    assert result["sequence_found"] == 0
    assert result["cycles"] > 20


def test_sequence_before_enable_does_not_count_for_it():
    data = record(5e-9, 55e-9)
    late = record(5e-9, 75e-9)
    for index in range(4):
        name = f"v(xdut.g{index})"
        data[name] = np.where(data["time"] < 45e-9, data[name], late[name])
    result = startup.figures(PLAN, data)
    assert result["cycles_enable"] == pytest.approx(25e-9 * FCLK, rel=0.02)


def test_missing_gate_fails():
    data = record(5e-9, 55e-9)
    del data["v(xdut.g2)"]
    with pytest.raises(MeasureError):
        startup.figures(PLAN, data)
