"""Input IP3 from two ANT tones, taken on the lower third-order product at RX."""
from records import MeasureError, dbm, run_post, tone, window


def figures(plan, data):
    tone_low, fm, spacing = plan["tone_hz"], plan["fm_hz"], plan["spacing_hz"]
    lower, upper = tone_low - fm, tone_low + spacing - fm
    product = 2 * lower - upper
    if product <= 0:
        raise MeasureError("lower third-order product is not above DC")
    beat = upper - lower
    for second_order in (beat, 2 * lower, lower + upper, 2 * upper):
        if abs(second_order - product) < 1.0:
            raise MeasureError(f"a second-order product of the tones shares the {product / 1e6:g} MHz bin")
    time, rx = window(data["time"], data["v(rx)"], start=plan["window_start"], stop=plan["window_stop"])

    p_lower = dbm(tone(time, rx, lower))
    p_upper = dbm(tone(time, rx, upper))
    p_product = dbm(tone(time, rx, product))
    p_beat = dbm(tone(time, rx, beat))

    # The product sits below the lower tone in IF, and the RX path has no DC block, so the
    # lower tone's conversion loss refers it to ANT.
    p_in = plan["p_tone_dbm"]
    cl_lower = p_in - p_lower
    product_at_ant = p_product + cl_lower
    return {
        "iip3_dbm": p_in + (p_in - product_at_ant) / 2.0,
        "cl_lower_db": cl_lower,
        "cl_upper_db": p_in - p_upper,
        "im3_dbc": p_product - p_lower,
        "im2_dbc": p_beat - p_lower,
    }


if __name__ == "__main__":
    run_post("iip3", figures)
