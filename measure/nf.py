"""ANT-to-RX noise figure estimate: .noise with the switches held on, scaled by the conversion loss.

ngspice has no periodic noise analysis, so this is an estimate and is printed as one. The output
noise density at RX comes from a .noise run of the RF path with every switch held on; the
conversion gain comes from a transient run of the whole macro in the same deck.
"""
import math

from records import MeasureError, dbm, run_post, tone, window

BOLTZMANN = 1.380649e-23
T0 = 290.0


def figures(plan, data):
    time, rx = window(data["time"], data["v(rx)"], start=plan["window_start"], stop=plan["window_stop"])
    cl_db = plan["p_ant_dbm"] - dbm(tone(time, rx, plan["f0_hz"] - plan["fm_hz"]))
    density = plan["onoise_v_rthz"]
    if density <= 0:
        raise MeasureError("output noise density is not positive")
    noise_out = density ** 2 / plan["r_load"]
    gain = 10 ** (-cl_db / 10)
    return {"nf_db": 10 * math.log10(noise_out / (BOLTZMANN * T0 * gain)), "nf_cl_db": cl_db}


if __name__ == "__main__":
    run_post("nf", figures)
