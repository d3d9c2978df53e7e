import argparse

import numpy as np
import pytest

import audit
from records import MeasureError
from signals import grid


def test_each_factor_changes_one_setting():
    for factor, changes in audit.FACTORS:
        corner = audit.settings(changes)
        differing = [key for key in corner if corner[key] != audit.WORST[key]]
        if factor == "ss_hot":
            assert differing == []
        elif factor == "tt":
            assert corner == audit.TYPICAL
        else:
            assert len(differing) == 1
            assert corner[differing[0]] == audit.TYPICAL[differing[0]]


def test_dissipation_at_one_frequency_and_in_all():
    time = grid(0, 100e-9)[:-1]
    current = 2e-3 * np.cos(2 * np.pi * 910e6 * time) + 1e-3 * np.cos(2 * np.pi * 20e6 * time)
    assert audit.dissipation(time, current, 10.0, 910e6) == pytest.approx(2e-5, rel=1e-6)
    assert audit.dissipation(time, current, 10.0, 20e6) == pytest.approx(5e-6, rel=1e-6)
    assert audit.dissipation(time, current, 10.0) == pytest.approx(2.5e-5, rel=1e-6)


def test_header_follows_the_corner(tmp_path):
    for name in ["continuous", "corners/ss", "corners/tt", "rescap"]:
        (tmp_path / name).mkdir(parents=True, exist_ok=True)
    for process in ("ss", "tt"):
        (tmp_path / f"continuous/parameters_fet_{process}.spice").touch()
        (tmp_path / f"corners/{process}.spice").touch()
        (tmp_path / f"corners/{process}/specialized_cells.spice").touch()
    for name in ["parameters_res_nom", "parameters_cap_nom", "parameters_res_high", "parameters_cap_high",
                 "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"]:
        (tmp_path / f"continuous/{name}.spice").touch()
    for rescap in ("high", "typical"):
        (tmp_path / f"rescap/res_{rescap}__cap_{rescap}.spice").touch()
        (tmp_path / f"rescap/res_{rescap}__cap_{rescap}__lin.spice").touch()
    hot = "\n".join(audit.header(audit.settings({}), tmp_path))
    assert "parameters_fet_ss" in hot and "res_high__cap_high" in hot and "parameters_cap_high" in hot
    assert ".temp 85" in hot and ".param vdd=1.62" in hot
    caps = "\n".join(audit.header(audit.settings({"rescap": "typical"}), tmp_path))
    assert "res_typical__cap_typical" in caps and "parameters_fet_ss" in caps and "parameters_cap_nom" in caps
    (tmp_path / "rescap/res_high__cap_high__lin.spice").unlink()
    with pytest.raises(MeasureError):
        audit.header(audit.settings({}), tmp_path)


def test_probes_find_inductors_and_switches(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("xsw g0 g1 g2 g3 com b0 b1 b2 b3 VSS cs_swbank\n"
                   "xq b0 b1 b2 b3 ANT RANGE VDD VSS cs_qnet\nxdx com TX RX VSS cs_diplex\n")
    (tmp_path / "cs_qnet.spice").write_text("XL0 B0 VSS ind_q10 l=71.6n fa=400e6 fb=960e6\n")
    (tmp_path / "cs_diplex.spice").write_text("XL1 TX VSS ind_q10 l=33n fa=780e6 fb=1900e6\n")
    switches = "".join(f"XM{k} COM G{k} B{k} VSS sky130_fd_pr__nfet_01v8 W=160\n" for k in range(4))
    (tmp_path / "cs_swbank.spice").write_text(switches)
    inductors, found = audit.probes(tmp_path, top)
    assert inductors == ["xdut.xq.xl0", "xdut.xdx.xl1"]
    assert found == [f"xdut.xsw.xm{k}" for k in range(4)]
    (tmp_path / "cs_swbank.spice").write_text(switches.splitlines()[0] + "\n")
    with pytest.raises(MeasureError):
        audit.probes(tmp_path, top)


def test_mean_on_uneven_steps():
    time = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.1e-9, 4e-9, 4)])
    assert audit.mean_on_steps(time, 3 * np.ones_like(time)) == pytest.approx(3.0)
    assert audit.mean_on_steps(time, time) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        audit.mean_on_steps(time[::-1], time)


def test_points_read_band_and_position():
    assert audit.point("0:1") == (0, 1)
    assert audit.point("1:-1") == (1, -1)
    for garbled in ("1", "2:0", "0:2", "low:1", "0:1:1"):
        with pytest.raises(argparse.ArgumentTypeError):
            audit.point(garbled)
