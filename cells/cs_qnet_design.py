#!/usr/bin/env python3
"""Free choices of the cs_qnet sheet that its .param equations do not fix by themselves."""
import numpy as np

F_HIGH, F_LOW = 910e6, 440e6
R_COM, R_ANT, Q = 50.0, 50.0, 10.0
T45, T67 = np.tan(np.pi / 8), np.tan(3 * np.pi / 16)
S45, S67 = np.sin(np.pi / 4), np.sin(3 * np.pi / 8)
MARGIN = 1.2

# benches/qnet_bank.sp at ss
RON_UM, COFF_UM, SWITCH_Q = 1057.0, 0.49e-15, 30.0


def levels():
    """Port level per band: the forward load sets the high band, the fixed inductors the low one."""
    high = R_COM * np.pi ** 2 / 2
    return high, high * F_LOW / F_HIGH


def antenna_section(theta_high, r_high, r_low):
    """Star tank susceptance (high band, S) for a pi section whose series inductor is fixed."""
    w_high, w_low = 2 * np.pi * F_HIGH, 2 * np.pi * F_LOW
    theta_low = np.arcsin(np.sin(theta_high) * np.sqrt(F_LOW / F_HIGH))
    star = {}
    for band, r, theta in (("high", r_high, theta_high), ("low", r_low, theta_low)):
        r_star = r / 4
        g = np.sqrt(r_star * R_ANT) * np.sin(theta)
        star[band] = (1 - np.sqrt(R_ANT / r_star) * np.cos(theta)) / g
    arms = (T67 + T45) / r_high
    needed = (MARGIN * star["high"] / w_high - star["low"] / w_low) / (w_high / w_low ** 2 - MARGIN / w_high)
    tank = max(arms, needed)
    # dissipation in the tank inductor and the series inductor, as fractions of the star power
    loss = tank * r_high / 4 / Q + np.sin(theta_high) / Q
    return tank, loss


def branch_dissipation():
    """Inductor reactance per branch in units of its level, over Q: each branch's own loss."""
    port = T67
    return {
        "B0 (+135)": (port + 2 * T67) / Q,
        "B1 (+45)": port / Q,
        "B2 (-45)": (port + S45) / Q,
        "B3 (-135)": (port + 2 * S67) / Q,
    }


def main():
    r_high, r_low = levels()
    print(f"port level {r_high:.1f} ohm high band, {r_low:.1f} ohm low band "
          f"(forward load {R_COM * np.pi ** 2 / 2:.1f} ohm in both)")

    print("antenna section angle: star tank susceptance and inductor dissipation")
    for degrees in range(25, 90, 5):
        tank, loss = antenna_section(np.radians(degrees), r_high, r_low)
        print(f"  {degrees:2d} deg  {tank * 1e3:5.2f} mS  {10 * np.log10(1 / (1 - loss)):.2f} dB")

    print("branch dissipation at Q = 10 (IF return included)")
    for name, fraction in branch_dissipation().items():
        print(f"  {name:10s} {10 * np.log10(1 / (1 - fraction)):.2f} dB")

    k_off = COFF_UM * RON_UM * 2 * np.pi * F_LOW * SWITCH_Q
    print(f"off bank: {100 * k_off / (1 + k_off / 2):.1f} % of its low-band addition stays in the high band")


if __name__ == "__main__":
    main()
