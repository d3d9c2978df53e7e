"""Makes doc/startup.png (VDD, EN and G0..G3 at power-up) from one run folder of the startup testbench."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))
from records import read_plan, read_wrdata  # noqa: E402
from startup import first_good_period  # noqa: E402

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def deck_params(deck):
    """Plain numeric .param values of the deck that ran, later lines winning."""
    params = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)", line):
                try:
                    params[name.lower()] = spice_number(value)
                except ValueError:
                    pass
    return params


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: startup.py RUN_FOLDER [PNG]")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "doc" / "startup.png"
    plan = read_plan(folder / "startup.plan")
    data = read_wrdata(folder / "startup.dat")
    params = deck_params(folder / "run.sp")
    vdd, ramp = plan["vdd"], params["t_ramp"]

    time = data["time"]
    gates = [data[f"v(xdut.g{index})"] for index in range(4)]
    period = 1.0 / plan["fm_hz"]
    found = first_good_period(time, gates, vdd / 2, period, plan["power_up_s"])

    # the bench saves only the gates; VDD and EN are its ideal sources, ramped together
    stop = min(max(8e-9, (found or 0.0) + 6 * period), params["t_off"])
    keep = time <= stop
    ns = time[keep] * 1e9
    supply = [0.0, ramp * 1e9, stop * 1e9], [0.0, vdd, vdd]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                         gridspec_kw={"height_ratios": [1, 3]})
    top.plot(*supply, color="black", label="VDD")
    top.plot(*supply, color="tab:orange", linestyle="--", label="EN")
    top.set_ylabel("V")
    top.set_ylim(-0.1, vdd + 0.3)
    top.legend(loc="lower right", fontsize=8, ncol=2)

    spacing = 1.2 * vdd
    for index, gate in enumerate(gates):
        offset = (3 - index) * spacing
        bottom.plot(ns, gate[keep] + offset, linewidth=0.9)
        bottom.text(stop * 1e9 * 1.005, offset + vdd / 2, f"G{index}", va="center", fontsize=9)
    bottom.set_yticks([])
    bottom.set_ylabel(f"G0..G3, {vdd:g} V each")
    bottom.set_xlabel("time from the start of the VDD ramp (ns)")
    bottom.set_xlim(0, stop * 1e9)

    if found is not None:
        cycles = (found - plan["power_up_s"]) * plan["fclk_hz"]
        for axis in (top, bottom):
            axis.axvline(found * 1e9, color="gray", linestyle=":")
        bottom.set_title(f"first correct fM period at {found * 1e9:.2f} ns "
                         f"({cycles:.1f} bench-clock cycles)", fontsize=9)
    figure.suptitle(f"Power-up, bench clock {plan['fclk_hz'] / 1e9:.2f} GHz, VDD {vdd:g} V",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    main()
