import pytest

import iip3_slope
from records import MeasureError


def result(product_dbm, level, cl_lower=7.0):
    # figures of one iip3 run whose product sits at product_dbm at RX
    p_lower = level - cl_lower
    return {"im3_dbc": product_dbm - p_lower, "cl_lower_db": cl_lower, "iip3_dbm": 0.0}


def test_third_order_slope():
    results = {-25.0: result(-100.0, -25.0), -15.0: result(-70.0, -15.0)}
    assert iip3_slope.slope(results) == pytest.approx(3.0, abs=1e-9)


def test_linear_product_reads_one():
    results = {-15.0: result(-60.0, -15.0), -25.0: result(-70.0, -25.0)}
    assert iip3_slope.slope(results) == pytest.approx(1.0, abs=1e-9)


def test_loss_does_not_enter_the_product():
    results = {-25.0: result(-100.0, -25.0, cl_lower=9.0), -15.0: result(-70.0, -15.0, cl_lower=6.0)}
    assert iip3_slope.slope(results) == pytest.approx(3.0, abs=1e-9)


def test_deck_sets_the_level_and_the_netlists(tmp_path):
    bench = tmp_path / "iip3.sp"
    bench.write_text("* t\n.include spice/cadmus_split.spice\n.param p_tone=-15 p_tx=0\n.end\n")
    text = iip3_slope.deck(bench, "/h.spice", "/n.spice", -25.0)
    assert ".param p_tone=-25 p_tx=0" in text
    assert ".include /h.spice\n.include /n.spice" in text


def test_deck_without_the_level_fails(tmp_path):
    bench = tmp_path / "iip3.sp"
    bench.write_text("* t\n.include spice/cadmus_split.spice\n.end\n")
    with pytest.raises(MeasureError):
        iip3_slope.deck(bench, "/h.spice", "/n.spice", -25.0)
