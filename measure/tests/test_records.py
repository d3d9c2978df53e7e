import numpy as np
import pytest

from records import MeasureError, dbm, read_plan, read_wrdata, run_post, tone, window
from signals import grid, volts_for_dbm, write_plan, write_wrdata


def test_tone_amplitude_and_phase():
    time = grid(0, 200e-9)[:-1]
    signal = 0.3 * np.cos(2 * np.pi * 25e6 * time - 0.5) + 0.1 * np.cos(2 * np.pi * 20e6 * time)
    value = tone(time, signal, 25e6)
    assert abs(value) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.5, abs=1e-6)
    assert abs(tone(time, signal, 20e6)) == pytest.approx(0.1, rel=1e-6)
    assert abs(tone(time, signal, 15e6)) < 1e-9


def test_tone_off_grid_fails():
    time = grid(0, 200e-9)[:-1]
    with pytest.raises(MeasureError):
        tone(time, np.zeros_like(time), 22e6)


def test_dbm_of_known_powers():
    assert dbm(volts_for_dbm(0.0)) == pytest.approx(0.0, abs=1e-9)
    assert dbm(volts_for_dbm(-30.0)) == pytest.approx(-30.0, abs=1e-9)
    assert dbm(2 * volts_for_dbm(-30.0)) == pytest.approx(-30.0 + 6.0206, abs=1e-3)


def test_window_cuts_whole_record():
    time = grid(0, 100e-9)
    cut, values = window(time, time * 2, start=20e-9, stop=60e-9)
    assert len(cut) == 1600
    assert cut[0] == pytest.approx(20e-9)
    assert values[-1] == pytest.approx(2 * (60e-9 - 25e-12))


def test_window_outside_record_fails():
    time = grid(0, 100e-9)
    with pytest.raises(MeasureError):
        window(time, time, start=50e-9, stop=150e-9)


def test_uneven_grid_fails():
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(MeasureError):
        window(time, time, start=0, stop=3e-12)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_plan(tmp_path / "absent.plan")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat")
    (tmp_path / "bad.plan").write_text("f0_hz 9.1e8 extra\n")
    with pytest.raises(MeasureError):
        read_plan(tmp_path / "bad.plan")
    (tmp_path / "word.plan").write_text("f0_hz nine\n")
    with pytest.raises(MeasureError):
        read_plan(tmp_path / "word.plan")
    (tmp_path / "bad.dat").write_text("time v(rx)\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "bad.dat")
    (tmp_path / "short.dat").write_text("time v(rx)\n0 1 2\n1e-12 1 2\n2e-12 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "short.dat")


def test_round_trip(tmp_path):
    write_plan(tmp_path / "x.plan", {"f0_hz": 9.1e8, "band": 1})
    assert read_plan(tmp_path / "x.plan") == {"f0_hz": 9.1e8, "band": 1.0}
    time = grid(0, 1e-9)
    write_wrdata(tmp_path / "x.dat", {"time": time, "v(rx)": np.sin(time * 1e9)})
    data = read_wrdata(tmp_path / "x.dat")
    assert np.allclose(data["v(rx)"], np.sin(time * 1e9))


def test_post_without_its_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post("duplex", lambda plan, data: {"x": 1.0})
    assert stop.value.code == 1
    assert "duplex.plan: missing" in capsys.readouterr().err


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        run_post("duplex", lambda plan, data: {"x": 1.0})


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_plan(tmp_path / "nf.plan", {"f0_hz": 9.1e8})
    write_wrdata(tmp_path / "nf.dat", {"time": grid(0, 1e-9), "v(rx)": grid(0, 1e-9)})
    run_post("nf", lambda plan, data: {"nf_db": plan["f0_hz"] / 1e8})
    assert capsys.readouterr().out == "nf_db = 9.1\n"


def test_post_refuses_a_figure_that_is_not_finite(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_plan(tmp_path / "nf.plan", {"f0_hz": 9.1e8})
    write_wrdata(tmp_path / "nf.dat", {"time": grid(0, 1e-9), "v(rx)": grid(0, 1e-9)})
    with pytest.raises(SystemExit):
        run_post("nf", lambda plan, data: {"nf_db": float("nan")})


def test_bare_names_of_wrdata_all(tmp_path):
    # 'wrdata FILE all' drops v( ), names a source current NAME#branch and repeats the time scale
    rows = "".join(f"{k * 1e-12:e} {0.1 * k:e} {k * 1e-12:e} {-0.01 * k:e} {0.2 * k:e}\n" for k in range(4))
    (tmp_path / "all.dat").write_text("time ant time vdd#branch xdut.xq.x0p\n" + rows)
    data = read_wrdata(tmp_path / "all.dat")
    assert list(data) == ["time", "v(ant)", "i(vdd)", "v(xdut.xq.x0p)"]
    assert data["i(vdd)"][3] == pytest.approx(-0.03)
    assert data["v(xdut.xq.x0p)"][2] == pytest.approx(0.4)


def test_named_columns_keep_their_names(tmp_path):
    rows = "".join(f"{k * 1e-12:e} {k:e} {2 * k:e} {3 * k:e}\n" for k in range(4))
    (tmp_path / "named.dat").write_text("time v(xdut.com) i(vb0) @m.xdut.xsw.xm0.msky130_fd_pr__nfet_01v8[id]\n" + rows)
    assert list(read_wrdata(tmp_path / "named.dat")) == [
        "time", "v(xdut.com)", "i(vb0)", "@m.xdut.xsw.xm0.msky130_fd_pr__nfet_01v8[id]"]


def test_two_different_columns_of_one_name_fail(tmp_path):
    rows = "".join(f"{k * 1e-12:e} {k:e} {2 * k:e}\n" for k in range(4))
    (tmp_path / "twice.dat").write_text("time ant v(ant)\n" + rows)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "twice.dat")
