#!/usr/bin/env python3
"""Section equations of cs_qnet, and the sweeps that set its free choices.

The sheet cells/cs_qnet.sch carries the same equations as .param lines. This script evaluates
them on an ideal-element model of the network (Q = 10 inductors, MIM scaled by the cap corner,
band switches as Ron or their off capacitance) and prints the figures that chose the free
numbers: the branch level, the angle of the antenna section and the extra star inductance.
Run it with no arguments.
"""
import numpy as np

F_HIGH, F_LOW = 910e6, 440e6
R_COM = 50.0
R_ANT = 50.0
T45, T67 = np.tan(np.pi / 8), np.tan(3 * np.pi / 16)
S45, S67 = np.sin(np.pi / 4), np.sin(3 * np.pi / 8)

# band switch, from benches/qnet_bank.sp (ss, 1.62 V gate)
RON_UM = 1057.0
COFF_UM = 0.49e-15
SWITCH_Q = 30.0

# ind_q10 with fa = 400 MHz and fb = 960 MHz
WA, WB = 2 * np.pi * 400e6, 2 * np.pi * 960e6


def inductor(l, w):
    series = 1j * w * l + 0.1 * l * WA * WB / (WA + WB)
    return 1 / series + 1 / (10 * l * (WA + WB))


def antenna_angles(theta_high, r_high):
    """The series inductor is fixed, so sqrt(R_star R_ANT) sin(theta) scales with f0."""
    s_low = np.sin(theta_high) * np.sqrt(F_LOW / F_HIGH)
    return {"high": theta_high, "low": np.arcsin(s_low)}


def values(r_high, theta_high, star_extra):
    """Element values. Inductors in H; capacitors per band in F (low band is the total)."""
    w = {"high": 2 * np.pi * F_HIGH, "low": 2 * np.pi * F_LOW}
    r = {"high": r_high, "low": r_high * F_LOW / F_HIGH}
    theta = antenna_angles(theta_high, r_high)
    ind = {
        "lif": r_high / (w["high"] * T67),
        "l0m": r_high / (w["high"] * 2 * T67),
        "l2s": r_high * S45 / w["high"],
        "l3s": r_high * S67 / w["high"],
        "lst": 1 / (w["high"] * ((T67 + T45) / r_high + star_extra)),
    }
    rst_high = r_high / 4
    ind["la"] = np.sqrt(rst_high * R_ANT) * np.sin(theta_high) / w["high"]
    cap = {}
    for band in ("high", "low"):
        wb, rb, tb = w[band], r[band], theta[band]
        rst = rb / 4
        g = np.sqrt(rst * R_ANT) * np.sin(tb)
        b_star = (1 - np.sqrt(R_ANT / rst) * np.cos(tb)) / g
        b_ant = (1 - np.sqrt(rst / R_ANT) * np.cos(tb)) / g
        lst_b = 1 / (wb * ind["lst"])
        cap[("c1p", band)] = (T67 - T45) / (wb * rb)
        cap[("c2p", band)] = (T67 + T45) / (wb * rb)
        cap[("c3p", band)] = 2 * T67 / (wb * rb)
        cap[("c0s", band)] = 1 / (wb * rb * S67)
        cap[("c1s", band)] = 1 / (wb * rb * S45)
        cap[("c3m", band)] = 2 * T67 / (wb * rb)
        cap[("cst", band)] = (lst_b - (T67 + T45) / rb + (T67 + T45) / rb + b_star) / wb
        cap[("cant", band)] = b_ant / wb
    return ind, cap, r


SHUNT_CAPS = ("c1p", "c2p", "c3p", "c3m", "cst", "cant")


def off_cap(cap, name):
    """High-band capacitance of an off bank: its 2C plate in series with the switch node."""
    add = cap[(name, "low")] - cap[(name, "high")]
    if add <= 0:
        return 0.0
    cx = COFF_UM * RON_UM * 2 * np.pi * F_LOW * add * SWITCH_Q
    return 1 / (1 / (2 * add) + 1 / cx)
SERIES_CAPS = ("c0s", "c1s")


def bank_widths(cap):
    """Band switch width from Ron against the low-band addition at 440 MHz."""
    widths = {}
    for name in SHUNT_CAPS + SERIES_CAPS:
        add = cap[(name, "low")] - cap[(name, "high")]
        widths[name] = max(0.0, RON_UM * 2 * np.pi * F_LOW * add * SWITCH_Q)
    return widths


NODES = ["b0", "b1", "b2", "b3", "m0", "m3", "st", "ant"]


def admittance(f, ind, cap, band, scale, widths, port_load=None):
    """Nodal admittance of the network with ANT loaded by 50 ohm."""
    w = 2 * np.pi * f
    y = np.zeros((len(NODES), len(NODES)), complex)
    index = {n: k for k, n in enumerate(NODES)}

    def shunt(node, adm):
        y[index[node], index[node]] += adm

    def series(a, b, adm):
        i, j = index[a], index[b]
        y[i, i] += adm
        y[j, j] += adm
        y[i, j] -= adm
        y[j, i] -= adm

    def bank_off(name):
        add = (cap[(name, "low")] - cap[(name, "high")]) * scale
        cx = COFF_UM * widths[name]
        return 0.0 if add <= 0 else 1j * w / (1 / (2 * add) + 1 / cx)

    def capacitor(name):
        high = cap[(name, "high")] * scale
        add = (cap[(name, "low")] - cap[(name, "high")]) * scale
        if name in SHUNT_CAPS:
            high -= off_cap(cap, name) * scale
        if band == "low" and add > 0:
            # addition in series with its switch
            return 1j * w * high + 1 / (1 / (1j * w * add) + RON_UM / widths[name])
        if name in SHUNT_CAPS:
            return 1j * w * high + bank_off(name)
        return 1j * w * high

    def series_bank(name, a, b):
        series(a, b, capacitor(name))
        if band == "high":
            shunt(a, bank_off(name))
            shunt(b, bank_off(name))

    for node in ("b0", "b1", "b2", "b3"):
        shunt(node, inductor(ind["lif"], w))
    shunt("b1", capacitor("c1p"))
    shunt("b2", capacitor("c2p"))
    shunt("b3", capacitor("c3p"))
    series_bank("c0s", "b0", "m0")
    shunt("m0", inductor(ind["l0m"], w))
    series_bank("c0s", "m0", "st")
    series_bank("c1s", "b1", "st")
    series("b2", "st", inductor(ind["l2s"], w))
    series("b3", "m3", inductor(ind["l3s"], w))
    shunt("m3", capacitor("c3m"))
    series("m3", "st", inductor(ind["l3s"], w))
    shunt("st", inductor(ind["lst"], w))
    shunt("st", capacitor("cst"))
    series("st", "ant", inductor(ind["la"], w))
    shunt("ant", capacitor("cant"))
    shunt("ant", 1 / R_ANT)
    if port_load is not None:
        for node in ("b0", "b1", "b2", "b3"):
            shunt(node, 1 / port_load)
    return y


FORWARD = np.exp(1j * np.pi / 2 * np.arange(4))
REVERSE = np.conj(FORWARD)


def port_z(f, *network):
    """Open-circuit impedance matrix of the four ports, and port-to-ANT transfer."""
    z = np.linalg.inv(admittance(f, *network))
    return z[:4, :4], z[7, :4]


def mode_z(zp, u, v):
    return np.conj(u) @ zp @ v / 4


def figures(f0, network, fm_offset=20e6):
    """Bench figures at f0 with each sequence's own load."""
    zp, zt = port_z(f0, *network)
    fm = f0 - fm_offset
    z_up, _ = port_z(f0 + 2 * fm, *network)
    z_img, _ = port_z(f0 - 2 * fm_offset, *network)
    load_fwd = R_COM * np.pi ** 2 / 2 + mode_z(z_up, REVERSE, REVERSE)
    load_rev = R_COM * np.pi ** 2 / 2 + mode_z(z_img, REVERSE, REVERSE)
    # each source's share of ANT with every port terminated in the forward load
    term = np.linalg.inv(zp + load_fwd * np.eye(4))
    transfer = zt @ term
    current = term @ FORWARD
    share = transfer * FORWARD
    available = 1 / (8 * load_fwd.real)
    gains = abs(4 * share) ** 2 / (2 * R_ANT) / (4 * available)
    phases = np.angle(share, deg=True)
    phase_err = max(abs((phases[k] - phases[0] + 180) % 360 - 180) for k in range(1, 4))
    yin = current / (zp @ current)
    port_spread = 100 * np.max(abs(yin - yin.mean())) / abs(yin).mean()
    total = abs(zt @ current) ** 2 / (2 * R_ANT) / (4 * available)
    zff, zrr = mode_z(zp, FORWARD, FORWARD), mode_z(zp, REVERSE, REVERSE)
    zrf, zfr = mode_z(zp, REVERSE, FORWARD), mode_z(zp, FORWARD, REVERSE)
    conv = 2 * zrf * np.sqrt(load_fwd.real * load_rev.real) / ((zff + load_fwd) * (zrr + load_rev) - zfr * zrf)
    return {
        "loss_mean_db": -10 * np.log10(total),
        "loss_spread_db": 10 * np.log10(gains.max() / gains.min()),
        "phase_err_deg": phase_err,
        "port_spread_pct": port_spread,
        "mode_rl_db": -20 * np.log10(abs(conv)),
        "z_fwd": zff,
        "load_fwd": load_fwd,
        "load_rev": load_rev,
        "z_com": (zff + mode_z(z_up, REVERSE, REVERSE)) * 2 / np.pi ** 2,
    }


def network(r_high, theta_high, star_extra, band, scale):
    ind, cap, _ = values(r_high, theta_high, star_extra)
    return (ind, cap, band, scale, bank_widths(cap))


CORNERS = {"tt": 1.0, "ss": 1.134, "ff": 0.875}
POINTS = {"high": (860e6, 910e6, 960e6), "low": (400e6, 440e6, 480e6)}
RANGE = {"high": (762e6, 1022e6), "low": (332e6, 511e6)}


def worst(r_high, theta_high, star_extra):
    rows = []
    for band in ("high", "low"):
        for corner, scale in CORNERS.items():
            net = network(r_high, theta_high, star_extra, band, scale)
            for f0 in POINTS[band]:
                fig = figures(f0, net)
                rows.append((band, corner, f0, fig))
    return rows


def report(r_high, theta_high, star_extra):
    ind, cap, r = values(r_high, theta_high, star_extra)
    widths = bank_widths(cap)
    print(f"branch level {r['high']:.1f} ohm at {F_HIGH/1e6:.0f} MHz, {r['low']:.1f} ohm at {F_LOW/1e6:.0f} MHz")
    for name, l in ind.items():
        print(f"  {name:5s} {l*1e9:7.2f} nH")
    for name in SHUNT_CAPS + SERIES_CAPS:
        print(f"  {name:5s} high {cap[(name,'high')]*1e12:7.3f} pF  low {cap[(name,'low')]*1e12:7.3f} pF"
              f"  switch {widths[name]:6.0f} um")
    header = "band corner f0     loss  spread phase ports  modeRL  Zfwd              Zcom"
    print(header)
    for band, corner, f0, fig in worst(r_high, theta_high, star_extra):
        print(f"{band:5s} {corner:3s} {f0/1e6:5.0f} {fig['loss_mean_db']:6.2f} {fig['loss_spread_db']:6.2f}"
              f" {fig['phase_err_deg']:5.1f} {fig['port_spread_pct']:6.1f} {fig['mode_rl_db']:6.1f}"
              f"  {fig['z_fwd']:.0f}  {fig['z_com']:.0f}")


if __name__ == "__main__":
    report(280.0, np.radians(45), 0.0)
