import math
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

import model_params
from model_bench import read_rows
from records import MeasureError
from signals import one_path_network

ROOT = Path(__file__).resolve().parent.parent.parent
MODEL = ROOT / "model" / "cadmus_split.sv"
G = 1e-5
FM = 420e6


def mixer(path, coefficient_one=G / 2):
    """One switch, g(t) = G (1 + cos(wM t)), between ANT (shorted to B0) and RX (shorted to COM).

    ANT's source sees no load, so B0 sits at Vs, and the switch drives G/2 Vs into RX's 50 ohm at
    f0 - fM: RX = 25 G Vs, a conversion loss of 66.02 dB for G = 10 uS.
    """
    coefficients = np.zeros((4, 5), complex)
    coefficients[0, 0], coefficients[0, 1] = G, coefficient_one
    frequency = np.array([1e6, 3e9])
    qnet = one_path_network()
    diplex = np.zeros((2, 3, 3), complex)
    diplex[:, 0, 0] = diplex[:, 2, 2] = 10
    diplex[:, 0, 2] = diplex[:, 2, 0] = -10
    model_params.write(path, "synthetic", 2 * FM, np.zeros((5, 5)),
                       {0: {"clock": [(FM, coefficients)], "frequency": frequency, "qnet": qnet, "diplex": diplex}})


def icarus(folder, sources, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL)] + [str(s) for s in sources],
                   check=True, cwd=folder)
    return subprocess.run(["vvp", "-n", str(binary)] + list(arguments), cwd=folder, capture_output=True, text=True)


def sweep(folder, params, start, stop, tx_offset=10e6):
    return icarus(folder, [ROOT / "model" / "cadmus_split_sweep.sv"], f"+params={params}", "+out=out.csv",
                  "+band=0", f"+f_start={start}", f"+f_stop={stop}", "+f_step=1e6", f"+tx_offset={tx_offset}")


def test_mixer_conversion_loss(tmp_path):
    mixer(tmp_path / "p")
    assert sweep(tmp_path, "p", 440e6, 440e6).returncode == 0
    row = read_rows(tmp_path / "out.csv", 1)[0]
    expected = 10 * math.log10((1 / 400) / ((25 * G) ** 2 / 100))
    assert row["cl_db"] == pytest.approx(expected, abs=0.05)
    # no path from TX
    assert row["il_db"] == pytest.approx(300.0)


def test_mixer_with_twice_the_modulation_reads_6_db_less(tmp_path):
    mixer(tmp_path / "p", coefficient_one=G)
    assert sweep(tmp_path, "p", 440e6, 440e6).returncode == 0
    expected = 10 * math.log10((1 / 400) / ((50 * G) ** 2 / 100))
    assert read_rows(tmp_path / "out.csv", 1)[0]["cl_db"] == pytest.approx(expected, abs=0.05)


def test_envelope_phase_and_enable(tmp_path):
    mixer(tmp_path / "model.params")
    run = icarus(tmp_path, [ROOT / "model" / "cadmus_split_envelope.sv", ROOT / "tests" / "cases" / "envelope_tb.sv"])
    assert run.returncode == 0
    lines = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in run.stdout.splitlines()
             if line.startswith(("on ", "off "))}
    rx_i, rx_q, ant_i, ant_q = lines["on"]
    # in phase with the ANT source, 25 G per volt, and ANT unloaded
    assert rx_i == pytest.approx(25 * G, rel=0.01)
    assert abs(rx_q) < 1e-3 * rx_i
    assert ant_i == pytest.approx(1.0, abs=1e-2)
    assert lines["off"][:2] == [0.0, 0.0]


def test_tx_offset_leaves_the_conversion_loss(tmp_path):
    mixer(tmp_path / "p")
    losses = []
    for offset in (0.0, 10e6):
        assert sweep(tmp_path, "p", 440e6, 440e6, offset).returncode == 0
        losses.append(read_rows(tmp_path / "out.csv", 1)[0]["cl_db"])
    assert losses[0] == pytest.approx(losses[1], abs=1e-6)


def test_sweep_without_tx_offset_fails(tmp_path):
    mixer(tmp_path / "p")
    run = icarus(tmp_path, [ROOT / "model" / "cadmus_split_sweep.sv"], "+params=p", "+out=out.csv", "+band=0",
                 "+f_start=440e6", "+f_stop=440e6", "+f_step=1e6")
    assert run.returncode != 0


def test_truncated_parameters_fail(tmp_path):
    mixer(tmp_path / "p")
    (tmp_path / "bad").write_text((tmp_path / "p").read_text()[:300])
    assert sweep(tmp_path, "bad", 440e6, 440e6).returncode != 0


def test_carrier_outside_the_clock_runs_fails(tmp_path):
    mixer(tmp_path / "p")
    assert sweep(tmp_path, "p", 700e6, 700e6).returncode != 0


def test_short_sweep_record_fails(tmp_path):
    (tmp_path / "out.csv").write_text("f0_hz,cl_db,iterations\n4.4e8,6.9,70\n")
    with pytest.raises(MeasureError):
        read_rows(tmp_path / "out.csv", 2)


def test_header_takes_the_run_band_and_position():
    import model_bench
    text = "* tt band=1\n.param vdd=1.8\n.param band=1\n.param fpos = 0\n"
    header = model_bench.header_for(text, 0, -1)
    assert ".param band=1" not in header and ".param fpos = 0" not in header
    assert header.splitlines()[-2:] == [".param band=0", ".param fpos=-1"]
    assert ".param vdd=1.8" in header


def test_deck_on_the_signoff_netlists(tmp_path):
    from records import command_deck
    bench = tmp_path / "b.sp"
    bench.write_text("* t\n.include spice/cadmus_split.spice\n.include benches/qnet_bias.ic\n.end\n")
    text = command_deck(bench, "/h.spice", "/n.spice")
    assert ".include /h.spice\n.include /n.spice\n" in text
    assert f".include {ROOT}/benches/qnet_bias.ic" in text
    bench.write_text("* t\n.end\n")
    with pytest.raises(MeasureError):
        command_deck(bench, "/h.spice", "/n.spice")


def test_enable_low_converts_nothing(tmp_path):
    mixer(tmp_path / "p")
    run = icarus(tmp_path, [ROOT / "model" / "cadmus_split_sweep.sv"], "+params=p", "+out=out.csv", "+band=0",
                 "+f_start=440e6", "+f_stop=440e6", "+f_step=1e6", "+tx_offset=10e6", "+en=0")
    assert run.returncode == 0
    assert read_rows(tmp_path / "out.csv", 1)[0]["cl_db"] == pytest.approx(300.0)


def test_sweep_pieces_cover_every_point_once():
    import model_bench
    for count, parts in ((17, 4), (101, 4), (81, 3), (1, 4), (3, 8)):
        pieces = model_bench.chunks(count, parts)
        covered = [index for first, last in pieces for index in range(first, last + 1)]
        assert covered == list(range(count))
        assert len(pieces) == min(parts, count)


def band_rows():
    return [{"f0_hz": 400e6, "cl_db": 7.1, "il_db": 6.0, "iso_db": 31.0, "rev_db": -13.0},
            {"f0_hz": 440e6, "cl_db": 6.9, "il_db": 6.2, "iso_db": 24.0, "rev_db": -12.0},
            {"f0_hz": 480e6, "cl_db": 7.0, "il_db": 6.1, "iso_db": 28.0, "rev_db": -14.0}]


def test_band_figures_pick_the_worst_points():
    import model_bench
    out = model_bench.band_figures(band_rows(), sweep=False)
    assert (out["cl_max_db"], out["cl_max_f0_mhz"], out["cl_min_db"]) == (7.1, 400.0, 6.9)
    assert (out["iso_min_db"], out["iso_min_f0_mhz"]) == (24.0, 440.0)
    assert "il_max_db" not in out
    out = model_bench.band_figures(band_rows(), sweep=True)
    assert (out["il_max_db"], out["rev_max_db"]) == (6.2, -12.0)


@pytest.mark.parametrize("column", ["iso_db", "cl_db"])
def test_band_figures_without_a_column_fail(column):
    import model_bench
    rows = band_rows()
    del rows[1][column]
    with pytest.raises(MeasureError):
        model_bench.band_figures(rows, sweep=False)
    with pytest.raises(MeasureError):
        model_bench.band_figures([], sweep=False)


def test_transistor_figures_from_a_duplex_record():
    import model_bench
    import test_duplex
    cl, iso, com = model_bench.transistor_figures(test_duplex.plan(), test_duplex.record(cl=6.5, iso=31.0, com_pk=0.4),
                                                  test_duplex.PATH)
    assert cl == pytest.approx(6.5, abs=1e-3)
    assert iso == pytest.approx(31.0, abs=1e-3)
    assert com == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("column", ["v(xdut.com)", "v(rx)"])
def test_transistor_figures_without_a_vector_fail(column):
    import model_bench
    import test_duplex
    data = test_duplex.record()
    del data[column]
    with pytest.raises(MeasureError):
        model_bench.transistor_figures(test_duplex.plan(), data, test_duplex.PATH)
