#!/usr/bin/env python3
"""Free choices of the cs_qnet sheet, and the element values that its .param lines make of them."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import freqplan  # noqa: E402

# COM level that the switch bank and the diplexer are sized for, and the antenna
R_COM, R_ANT = 40.0, 50.0

# Design centres. The low band is designed at 425 MHz rather than 440 MHz, which brings its lower
# edge at the low cap corner, where isolation is worst, from 15 to 12 % off the network's centre.
# The upper edge at the high cap corner moves further off, where CL misses its limit anyway at
# Q = 10 (low_band_table).
F_HIGH, F_LOW = freqplan.BAND_CENTRE[1], 425e6

# Antenna section angle in the high band, degrees. 12 gives the best low-band match at the upper
# edge at the high cap corner, and a larger angle costs match at the lower edge at the low cap
# corner (antenna_table).
THETA_A = 12.0

# margin of every shunt inductor over the largest need at its node, which leaves each node a small
# fixed MIM in the high band
M_IF = 1.03

# Band-switch Q at the band where it conducts. Duplex runs at tt, band centres, with the bias lines
# below (CL / IL / iso in dB):
#   Q_SW   low band              high band
#   20     6.95 / 6.35 / 28.6    7.19 / 6.39 / 31.1
#   30     6.86 / 6.07 / 31.5    7.21 / 6.35 / 32.2
#   45     6.99 / 6.11 / 36.4    7.43 / 6.55 / 33.0
#   60     7.37 / 6.53 / 44.2    7.89 / 7.15 / 32.8
# A wider switch loads its nodes with more capacitance while open, which the IF-return, star and
# middle inductors must tune out in the high band, so they shrink and dissipate more.
Q_SW = 30.0

# Bias lines, as fractions of VDD while their banks are closed and open (bias_table). In duplex runs
# a closed switch's gate stood at most 1.85 V above its channel at ff_hot (low band, lower edge),
# and an open one's channel stayed at least 0.31 V above its gate at ss_hot (high band, upper edge).
# Both lines together draw I_BIAS, and the low-band line settles with a time constant of about
# 22 us after RANGE changes.
BIAS_ON, BIAS_OFF = 0.2, 0.5
I_BIAS = 5e-6

# benches/qnet_bank.sp at the bias levels: Ron at ss_hot, capacitance to VSS per terminal at tt
RON_UM, CON_UM, COFF_UM = 1717.0, 1.1877e-15, 0.52581e-15

# the inductors' working range spans both bands
IND_FA, IND_FB, IND_Q = freqplan.band_edges(0)[0], freqplan.band_edges(1)[1], 10.0
LOW_EDGES = freqplan.band_edges(0)
# MIM capacitance of a small capacitor at the high and low cap corners
CAP_CORNERS = {"ss (high cap)": 0.134, "ff (low cap)": -0.125}
# supply range, and the largest RF swing at a band-switch terminal
VDD_RANGE = (1.62, 1.98)
SWING = 0.6

T45, T67 = np.tan(np.pi / 8), np.tan(3 * np.pi / 16)
S45, S67 = np.sin(np.pi / 4), np.sin(3 * np.pi / 8)


def levels(r_com=R_COM, f_low=F_LOW):
    """Branch level per band: the forward load sets the high band, the fixed inductors scale the low one."""
    high = r_com * np.pi ** 2 / 2
    return high, high * f_low / F_HIGH


def antenna(theta_deg, f_low=F_LOW, r_com=R_COM):
    """High-pass L section from the star (a quarter of the branch level) to ANT, one series MIM."""
    r_high, r_low = levels(r_com, f_low)
    w_high, w_low = 2 * np.pi * F_HIGH, 2 * np.pi * f_low
    theta_high = np.radians(theta_deg)
    theta_low = np.arcsin(np.sin(theta_high) * (F_HIGH / f_low) ** 1.5)
    x_high = np.sqrt(r_high / 4 * R_ANT) * np.sin(theta_high)
    x_low = x_high * w_high / w_low
    section = {"theta_low": theta_low, "c_series": 1 / (w_high * x_high)}
    for band, r_star, theta, x in (("high", r_high / 4, theta_high, x_high), ("low", r_low / 4, theta_low, x_low)):
        section[f"star_{band}"] = (1 - np.sqrt(R_ANT / r_star) * np.cos(theta)) / x
        section[f"ant_{band}"] = (1 - np.sqrt(r_star / R_ANT) * np.cos(theta)) / x
    return section


def inductor_reading(f):
    """Factor on 1/(w l) of an ind_q10: its series resistance lowers the susceptance slightly."""
    q_series = IND_Q * (IND_FA + IND_FB) * f / (IND_FA * IND_FB)
    return 1 / (1 + 1 / q_series ** 2)


def network(r_com=R_COM, f_low=F_LOW, theta_deg=THETA_A, q_sw=Q_SW, ron=RON_UM, con=CON_UM, coff=COFF_UM):
    """The sheet's equations: every element value, by the sheet's device names."""
    r_high, r_low = levels(r_com, f_low)
    w_high, w_low = 2 * np.pi * F_HIGH, 2 * np.pi * f_low
    kl_high, kl_low = inductor_reading(F_HIGH), inductor_reading(f_low)

    # switch capacitance per unit of bank addition
    u_on, u_off = con * ron * w_low * q_sw, coff * ron * w_low * q_sw
    k_on, k_off = (1 + u_on) / (1 + u_on / 2), u_off / (1 + u_off / 2)
    k_series, k_side = 1 / (1 + u_on / 2), u_on / (1 + u_on / 2)
    ua_on, ua_off = u_on * F_HIGH / f_low, u_off * F_HIGH / f_low
    ka_on, ka_off = (1 + ua_on) / (1 + ua_on / 2), ua_off / (1 + ua_off / 2)

    c0s_high = 1 / (w_high * r_high * S67)
    c1s_high = 1 / (w_high * r_high * S45)
    scale = (F_HIGH / f_low) ** 2
    add_0s = c0s_high * (scale - 1) / k_series
    add_1s = c1s_high * (scale - 1) / k_series
    a = antenna(theta_deg, f_low, r_com)

    need = {
        "0p": (-T67 / r_high - w_high * k_off * add_0s, -T67 / r_low - w_low * k_side * add_0s),
        "1p": (-T45 / r_high - w_high * k_off * add_1s, -T45 / r_low - w_low * k_side * add_1s),
        "2p": (T45 / r_high, T45 / r_low),
        "3p": (T67 / r_high, T67 / r_low),
        "3m": (2 * T67 / r_high, 2 * T67 / r_low),
        "st": (-a["star_high"] - w_high * k_off * (add_0s + add_1s),
               -a["star_low"] - w_low * k_side * (add_0s + add_1s)),
        "an": (-a["ant_high"], -a["ant_low"]),
    }
    g_on = kl_high * k_on / w_high ** 2 - k_off * kl_low / w_low ** 2

    def fit(node):
        """Inverse inductance at which the off bank alone makes up the high-band capacitance."""
        high, low = need[node]
        return (k_off * low / w_low - k_on * high / w_high) / g_on

    def with_margin(arm, fitted):
        return M_IF * arm if M_IF * arm > fitted else M_IF * fitted

    arms = {"if": -w_high * need["0p"][0], "st": -w_high * need["st"][0],
            "an": max(a["ant_high"] * w_high, a["ant_low"] * w_low)}
    fit_an = ((ka_on * a["ant_low"] / w_low - ka_off * a["ant_high"] / w_high)
              / (ka_on * kl_low / w_low ** 2 - ka_off * kl_high / w_high ** 2))
    fits = {"if": max(fit("0p"), fit("1p")), "st": fit("st"), "an": fit_an}
    il = {key: with_margin(arms[key], fits[key]) for key in arms}

    def caps(node, inverse_l):
        high, low = need[node]
        return ((high + kl_high * inverse_l / w_high) / w_high, (low + kl_low * inverse_l / w_low) / w_low)

    wanted = {node: caps(node, il["if"]) for node in ("0p", "1p", "2p", "3p")}
    wanted["0m"] = tuple(2 * c for c in wanted["0p"])
    wanted["3m"] = (need["3m"][0] / w_high, need["3m"][1] / w_low)
    wanted["st"] = caps("st", il["st"])
    can = caps("an", il["an"])

    values = {"L0..L3": 1 / il["if"], "L0M": 1 / (2 * il["if"]), "LST": 1 / il["st"], "LAN": 1 / il["an"],
              "L2S": r_high * S45 / w_high, "L3A, L3B": r_high * S67 / w_high,
              "C0A, C0B": c0s_high, "C1S": c1s_high, "CA": a["c_series"]}
    widths = {"M0A, M0B": ron * w_low * q_sw * add_0s, "M1S": ron * w_low * q_sw * add_1s}
    halves = {"C0AA, C0BA": 2 * add_0s, "C1SA": 2 * add_1s}
    for node, (high, low) in wanted.items():
        add = (low - high) / (k_on - k_off)
        values[f"C{node.upper()}"] = high - k_off * add
        halves[f"C{node.upper()}A"] = 2 * add
        widths[f"M{node.upper()}"] = ron * w_low * q_sw * add
    add = (can[0] - can[1]) / (ka_on - ka_off)
    values["CAN"] = can[1] - ka_off * add
    halves["CANA"] = 2 * add
    widths["MAN"] = ron * w_high * q_sw * add
    return {"values": values, "halves": halves, "widths": widths, "arms": arms, "fits": fits,
            "theta_low": np.degrees(a["theta_low"])}


def antenna_return_loss(theta_deg, f, cap_change, f_low=F_LOW):
    """Star-side return loss of the low band's antenna section (its star arm a capacitor, its ANT
    arm a Q = 10 inductor) at f, every MIM moved by cap_change."""
    a = antenna(theta_deg, f_low)
    _, r_low = levels(f_low=f_low)
    w_low, w = 2 * np.pi * f_low, 2 * np.pi * f
    c_star = -a["star_low"] / w_low * (1 + cap_change)
    l_ant = 1 / (w_low * a["ant_low"])
    c_series = a["c_series"] * (1 + cap_change)
    z_ant = 1 / (1 / R_ANT + 1 / (1j * w * l_ant * (1 - 1j / IND_Q)))
    z_in = 1 / (1 / (z_ant + 1 / (1j * w * c_series)) + 1j * w * c_star)
    gamma = (z_in - r_low / 4) / (z_in + r_low / 4)
    return -20 * np.log10(abs(gamma))


def antenna_table():
    """Low-band match at the edges where the corners push it: CL is worst at the upper edge at the
    high cap corner (ss), isolation at the lower edge at the low cap corner (ff)."""
    print("antenna section: angle, low-band angle, series MIM, and the star-side return loss in dB")
    print("  deg   low deg   MIM pF   480 MHz ss   400 MHz ff   425 MHz tt")
    for degrees in (8, 10, 11, 12, 13, 14):
        a = antenna(degrees)
        upper = antenna_return_loss(degrees, LOW_EDGES[1], CAP_CORNERS["ss (high cap)"])
        lower = antenna_return_loss(degrees, LOW_EDGES[0], CAP_CORNERS["ff (low cap)"])
        centre = antenna_return_loss(degrees, F_LOW, 0.0)
        print(f"  {degrees:3d}   {np.degrees(a['theta_low']):7.1f}   {a['c_series'] * 1e12:6.2f}"
              f"   {upper:10.1f}   {lower:10.1f}   {centre:10.1f}")


def low_band_table():
    """Where the cap corners move the low band's design centre, against the band edges."""
    print("low-band design centre: where each cap corner puts it, and the edge it must still reach")
    for f_low in (415e6, 420e6, 425e6, 430e6, 440e6):
        line = f"  {f_low / 1e6:.0f} MHz:"
        for corner, change in CAP_CORNERS.items():
            centre = f_low / np.sqrt(1 + change)
            edge = LOW_EDGES[0] if change < 0 else LOW_EDGES[1]
            line += f"  {corner} {centre / 1e6:5.1f} MHz, edge {edge / 1e6:.0f} MHz {100 * (edge / centre - 1):+5.1f} %"
        lower = antenna_return_loss(THETA_A, LOW_EDGES[0], CAP_CORNERS["ff (low cap)"], f_low)
        print(line + f", antenna return loss at 400 MHz ff {lower:.1f} dB")


def bias_table():
    """Bias-line resistors, current and settling, and the voltages that the band switches see."""
    r_line = (BIAS_ON * (1 - BIAS_ON) + BIAS_OFF * (1 - BIAS_OFF)) * 1.8 / I_BIAS
    print(f"bias lines: {r_line / 1e3:.0f} kOhm each, from RANGE {r_line / (BIAS_OFF - BIAS_ON) / 1e3:.0f},"
          f" from VDD {r_line / BIAS_ON / 1e3:.0f}, to VSS {r_line / (1 - BIAS_OFF) / 1e3:.0f} kOhm;"
          f" {I_BIAS * 1e6:.1f} uA for both at 1.8 V")
    low, high = VDD_RANGE
    print(f"  off switch: gate 0 V, channel {BIAS_OFF:.1f} VDD +- {SWING} V: gate to channel at most"
          f" {BIAS_OFF * high + SWING:.2f} V, gate over channel at the trough {SWING - BIAS_OFF * low:+.2f} V")
    print(f"  on switch: gate VDD, channel {BIAS_ON:.1f} VDD: gate to channel {high * (1 - BIAS_ON):.2f} V"
          f" plus the terminal swing, which must stay under {1.98 - high * (1 - BIAS_ON):.2f} V;"
          f" overdrive at {low} V is {low * (1 - BIAS_ON):.2f} V less the threshold")


def main():
    r_high, r_low = levels()
    print(f"branch level {r_high:.1f} ohm high band, {r_low:.1f} ohm low band, star {r_high / 4:.1f} / {r_low / 4:.1f} ohm")
    antenna_table()
    low_band_table()
    bias_table()

    design = network()
    print(f"antenna section {THETA_A:.0f} degrees high, {design['theta_low']:.1f} degrees low")
    print("inverse inductance per inductor (1/uH): the arm's need and the fit of its off banks")
    for key in ("if", "st", "an"):
        governs = "arm" if M_IF * design["arms"][key] > design["fits"][key] else "fit"
        print(f"  {key:3s} arm {design['arms'][key] * 1e-6:6.2f}  fit {design['fits'][key] * 1e-6:6.2f}  ({governs})")
    print("element values")
    for name, value in design["values"].items():
        unit, scale = ("nH", 1e9) if name.startswith("L") else ("pF", 1e12)
        print(f"  {name:10s} {value * scale:8.3f} {unit}")
    for name, value in design["halves"].items():
        print(f"  {name:10s} {value * 1e12:8.3f} pF each half")
    for name, value in design["widths"].items():
        print(f"  {name:10s} {value:8.1f} um")

    print("the sheet takes: "
          f"fl={F_LOW:.4g} th_h={THETA_A:g} deg m_if={M_IF:g} q_sw={Q_SW:g} "
          f"bias_on={BIAS_ON:g} bias_off={BIAS_OFF:g} i_bias={I_BIAS:g}")


if __name__ == "__main__":
    main()
