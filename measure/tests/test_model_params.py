import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

import model_params
from records import MeasureError
from signals import write_plan, write_wrdata

FM = 400e6
PERIOD = 1 / FM
DV = 5e-3


def pulse(phase, width=0.25, edge=0.02):
    """Switch conductance in S over one period: 0.2 S for `width` of it from `phase`, with ramps."""
    position = (phase + 0.5 * edge) % 1.0
    x = np.asarray(position)
    rise = np.clip(x / edge, 0, 1)
    fall = np.clip((width + edge - x) / edge, 0, 1)
    return 0.2 * np.minimum(rise, fall)


def switch_record(folder, order=(0, 1, 2, 3), sign=1.0, drop=None, periods=10, plan_drop=None):
    """A switch run: the +dv and -dv copies side by side, with gate feedthrough and a TX tone on COM.

    TX sits at 2 fM + 40 MHz, so ten periods hold one cycle of its phase against the clock. It swings
    g by 20 % and pushes a junction current that both copies share.
    """
    dt = 1e-12
    start = 3.3e-9
    ftx = 2 * FM + 40e6
    time = np.arange(0, start + periods * PERIOD + 50e-12, dt)
    columns = {"time": time}
    for index in range(4):
        phase = ((time / PERIOD) - order[index] / 4 - 0.1) % 1.0
        g = np.array([pulse(p) for p in phase]) * (1 + 0.2 * np.cos(2 * math.pi * ftx * time))
        common = 3e-3 * np.sin(2 * math.pi * time / PERIOD * 3 + index) + 1e-3 * np.sin(2 * math.pi * ftx * time)
        for copy, level in (("xplus", DV), ("xminus", -DV)):
            columns[f"i(v.{copy}.vb{index})"] = -(g * level * sign + common)
    if drop:
        del columns[drop]
    write_wrdata(folder / "switch.dat", columns)
    plan = {"fm_hz": FM, "ftx_hz": ftx, "com_tx_v": 0.3, "dv_v": DV, "window_start": start,
            "window_stop": start + periods * PERIOD}
    if plan_drop:
        del plan[plan_drop]
    write_plan(folder / "switch.plan", plan)


def load(folder):
    from records import read_plan, read_wrdata
    return read_plan(folder / "switch.plan"), read_wrdata(folder / "switch.dat")


def test_quarter_pulse_harmonics():
    grid = np.arange(4096) / 4096
    samples = np.where(grid < 0.25, 1.0, 0.0)
    coefficients = model_params.harmonics(samples, 4)[0]
    n = np.arange(1, 5)
    expected = np.exp(-1j * math.pi * n / 4) * np.sin(math.pi * n / 4) / (math.pi * n)
    assert coefficients[0] == pytest.approx(0.25, abs=1e-3)
    assert np.allclose(coefficients[1:], expected, atol=1e-3)
    assert abs(coefficients[1]) == pytest.approx(0.225, abs=1e-3)


def test_too_many_harmonics_for_the_samples():
    with pytest.raises(MeasureError):
        model_params.harmonics(np.ones(64), 40)


def test_conductance_recovered_and_aligned(tmp_path):
    switch_record(tmp_path)
    period, samples = model_params.conductance(*load(tmp_path))
    assert period == pytest.approx(PERIOD)
    # TX's 20 % swing of g averages out over its phases, and its junction current cancels
    assert samples.max(axis=1) == pytest.approx([0.2] * 4, rel=1e-3)
    # switch 0 rises through half its peak at the start, and the average is a quarter of the peak
    assert samples[0][0] == pytest.approx(0.1, rel=0.05)
    assert samples.mean(axis=1) == pytest.approx([0.05] * 4, rel=0.02)
    model_params.check_order(period, samples)
    # switch 1 conducts a quarter period later
    quarter = samples.shape[1] // 4
    assert np.allclose(samples[1], np.roll(samples[0], quarter), atol=0.01)


def test_conductance_with_swapped_polarity_fails(tmp_path):
    switch_record(tmp_path, sign=-1.0)
    with pytest.raises(MeasureError):
        model_params.conductance(*load(tmp_path))


def test_reversed_switch_order_fails(tmp_path):
    switch_record(tmp_path, order=(0, 3, 2, 1))
    period, samples = model_params.conductance(*load(tmp_path))
    with pytest.raises(MeasureError):
        model_params.check_order(period, samples)


@pytest.mark.parametrize("column", ["i(v.xplus.vb2)", "i(v.xminus.vb0)"])
def test_missing_switch_column_fails(tmp_path, column):
    switch_record(tmp_path, drop=column)
    with pytest.raises(MeasureError):
        model_params.conductance(*load(tmp_path))


@pytest.mark.parametrize("name", ["window_stop", "window_start", "dv_v", "fm_hz"])
def test_missing_plan_line_fails(tmp_path, name):
    switch_record(tmp_path, plan_drop=name)
    with pytest.raises(MeasureError):
        model_params.conductance(*load(tmp_path))


def test_window_of_a_part_period_fails(tmp_path):
    switch_record(tmp_path)
    plan, data = load(tmp_path)
    plan["window_stop"] -= PERIOD / 3
    with pytest.raises(MeasureError):
        model_params.conductance(plan, data)


def write_ac(path, frequency, currents):
    names = ["frequency"] + [name for name in currents for _ in range(2)]
    rows = [[f] + [part for name in currents for part in (currents[name][k].real, currents[name][k].imag)]
            for k, f in enumerate(frequency)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def two_port(folder, block, frequency, matrix, table=""):
    """.ac runs of a two-port with admittance matrix(f), one a port, the other port shorted."""
    for column, port in enumerate(("x", "y")):
        currents = {f"i(v{block}_{other})": -matrix[:, row, column] for row, other in enumerate(("x", "y"))}
        write_ac(folder / f"{block}_{table}{port}", frequency, currents)


def test_admittance_of_a_series_resistor_and_a_shunt_capacitor(tmp_path):
    frequency = np.array([1e8, 2e8, 3e8])
    y = np.zeros((3, 2, 2), complex)
    y[:, 0, 0] = 1 / 50
    y[:, 1, 1] = 1 / 50 + 2j * math.pi * frequency * 1e-12
    y[:, 0, 1] = y[:, 1, 0] = -1 / 50
    two_port(tmp_path, "net", frequency, y)
    grid, matrix = model_params.admittance(tmp_path, "net", ("x", "y"))
    assert np.allclose(grid, frequency)
    assert np.allclose(matrix, y)
    assert matrix[0, 0, 1].real == pytest.approx(-0.02)


def test_admittance_tables_join_in_frequency(tmp_path):
    low, high = np.array([1e8, 2e8]), np.array([3e8, 5e8])
    for grid, table in ((low, ""), (high, "coarse_")):
        y = np.zeros((2, 2, 2), complex)
        y[:, 0, 0] = y[:, 1, 1] = 1j * grid * 1e-12
        two_port(tmp_path, "net", grid, y, table)
    grid, matrix = model_params.admittance(tmp_path, "net", ("x", "y"), ("", "coarse_"))
    assert list(grid) == [1e8, 2e8, 3e8, 5e8]
    with pytest.raises(MeasureError):
        model_params.admittance(tmp_path, "net", ("x", "y"), ("coarse_", ""))


def test_ac_record_without_imaginary_column_fails(tmp_path):
    (tmp_path / "net_x").write_text("frequency i(vnet_x) i(vnet_y)\n1e8 1 2\n")
    with pytest.raises(MeasureError):
        model_params.read_ac(tmp_path / "net_x")


def test_capacitance_of_a_capacitor_and_of_a_resistor():
    frequency = np.array([1e8])
    matrix = np.array([[[2j * math.pi * 1e8 * 2e-13]]])
    assert model_params.capacitance(frequency, matrix)[0, 0] == pytest.approx(2e-13)
    with pytest.raises(MeasureError):
        model_params.capacitance(frequency, np.array([[[0.02 + 1e-4j]]]))


def test_parameter_file_layout(tmp_path):
    coefficients = np.full((4, 3), 0.1 + 0.2j)
    tables = {"frequency": np.array([1e8, 2e8]), "qnet": np.ones((2, 5, 5)) * (1 + 2j),
              "diplex": np.ones((2, 3, 3)) * 3j}
    model_params.write(tmp_path / "p", "tt", 25e9, np.eye(5) * 1e-13,
                       {0: dict(tables, clock=[(4.2e8, coefficients), (3.8e8, coefficients)])})
    lines = (tmp_path / "p").read_text().splitlines()
    assert lines[0].startswith("# ")
    assert lines[1].split() == ["span", "2.500000000e+10"]
    assert len(lines[2].split()) == 26
    assert lines[3].split() == ["band", "0", "clocks", "2", "coefficients", "3", "points", "2"]
    # clock runs in rising fM, then one row a frequency with 25 + 9 complex entries
    assert lines[4] == "fm 3.800000000e+08"
    assert len(lines[-1].split()) == 1 + 2 * 34
    with pytest.raises(MeasureError):
        model_params.write(tmp_path / "q", "tt", 25e9, np.eye(5),
                           {0: dict(tables, clock=[(4.2e8, coefficients), (3.8e8, coefficients[:, :2])])})
