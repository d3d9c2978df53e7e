import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_params
from model_bench import read_rows
from signals import one_path_network

ROOT = Path(__file__).resolve().parent.parent.parent
MODEL = ROOT / "model"
G = 1e-5
FM = {0: 420e6, 1: 890e6}
CENTRE = {0: 440e6, 1: 910e6}
PARAMS = {0: "low.params", 1: "high.params"}


def write_params(folder):
    """One file a band, as a model run writes them.

    Switch 0 alone conducts, from COM to B0, which the network shorts to ANT. The diplexer ties TX and
    RX to COM, so TX reaches ANT through the switch. The high band carries twice the modulation.
    """
    for band, modulation in ((0, G / 2), (1, G)):
        coefficients = np.zeros((4, 5), complex)
        coefficients[0, 0], coefficients[0, 1] = G, modulation
        qnet = one_path_network()
        diplex = np.zeros((2, 3, 3), complex)
        diplex[:, 0, 0] = 20
        diplex[:, 1, 1] = diplex[:, 2, 2] = 10
        diplex[:, 0, 1] = diplex[:, 1, 0] = diplex[:, 0, 2] = diplex[:, 2, 0] = -10
        entry = {"clock": [(FM[band], coefficients)], "frequency": np.array([1e6, 3e9]), "qnet": qnet,
                 "diplex": diplex}
        model_params.write(folder / PARAMS[band], "synthetic", 2 * FM[0], np.zeros((5, 5)), {band: entry})


def icarus(folder, sources, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = folder / f"{Path(sources[-1]).stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)] + list(arguments), cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def model_cl(folder, band):
    icarus(folder, [MODEL / "cadmus_split.sv", MODEL / "cadmus_split_sweep.sv"], f"+params={PARAMS[band]}",
           "+out=sweep.csv", f"+band={band}", f"+f_start={CENTRE[band]}", f"+f_stop={CENTRE[band]}",
           "+f_step=1e6", "+tx_offset=0")
    return read_rows(folder / "sweep.csv", 1)[0]["cl_db"]


def loss_db(real, imaginary):
    """Available power of a 1 V source behind 50 ohm against the power into 50 ohm."""
    return 10 * math.log10((1 / 400) / ((real ** 2 + imaginary ** 2) / 100))


@pytest.fixture(scope="module")
def states(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    write_params(folder)
    output = icarus(folder, [MODEL / "cadmus_split.sv", MODEL / "cadmus_split_envelope.sv",
                             MODEL / "cadmus_split_macro.sv", ROOT / "tests" / "cases" / "macro_tb.sv"])
    expected = {"running", "reference", "en_low", "enabled_again", "clock_stopped", "clock_restarted",
                "high_band", "unpowered"}
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in expected:
            rows[words[0]] = {"eno": int(words[1]), "rx": complex(float(words[2]), float(words[3])),
                              "tx_to_ant": complex(float(words[4]), float(words[5]))}
    assert set(rows) == expected, output
    return folder, rows


def test_eno_follows_en(states):
    _, rows = states
    for state in ("running", "enabled_again", "clock_stopped", "clock_restarted", "high_band"):
        assert rows[state]["eno"] == 1, state
    assert rows["en_low"]["eno"] == 0
    assert rows["unpowered"]["eno"] == 0


def test_rx_carries_the_model_conversion_loss_at_band_centre(states):
    folder, rows = states
    for state, band in (("running", 0), ("high_band", 1)):
        rx = rows[state]["rx"]
        assert loss_db(rx.real, rx.imag) == pytest.approx(model_cl(folder, band), abs=0.01), state


def test_tx_to_ant_drops_to_the_en_low_transfer(states):
    _, rows = states
    running = rows["running"]["tx_to_ant"]
    off = rows["reference"]["tx_to_ant"]
    assert abs(running) > 1e-6
    assert abs(off) < 1e-3 * abs(running)
    for state in ("en_low", "clock_stopped", "unpowered"):
        assert rows[state]["tx_to_ant"] == off, state
        assert rows[state]["rx"] == rows["reference"]["rx"], state
    for state in ("enabled_again", "clock_restarted"):
        assert rows[state]["tx_to_ant"] == running, state


def test_range_switches_band(states):
    _, rows = states
    low, high = abs(rows["running"]["rx"]), abs(rows["high_band"]["rx"])
    # twice the modulation in the high band
    assert high / low == pytest.approx(2.0, rel=0.02)
