"""RANGE switching time: CL of duplex runs started from the bias nodes at times after a RANGE step.

The bias lines settle over tens of microseconds, far longer than a duplex run, so the whole step
cannot be run with the clock path on. benches/range_step.sp steps RANGE with the clock path off and
records the band-switch bias nodes; each duplex run then starts from those nodes at one time after
the step, in the new band, and its CL stands for the CL at that time.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

import duplex
from records import ROOT, MeasureError, command_deck, print_figures, read_plan, read_wrdata, run_decks

# times after the step, us; the last run starts from the settled levels of qnet_bias.ic
TIMES_US = (0.5, 1, 2.5, 5, 10, 20, 40, 80, 160)
SETTLED_DB = 0.1
PROCESSES = 3


def bias_nodes():
    """The node names of benches/qnet_bias.ic, as ngspice vector names."""
    text = (ROOT / "benches/qnet_bias.ic").read_text()
    nodes = re.findall(r"v\(([\w.]+)\)=", text)
    if not nodes:
        raise MeasureError("benches/qnet_bias.ic names no node")
    return nodes


def with_band(header, band):
    lines = [line for line in Path(header).read_text().splitlines() if not re.match(r"\.param\s+band\s*=", line)]
    return "\n".join(lines + [f".param band={band}"]) + "\n"


def ic_line(levels):
    return ".ic " + "\n+ ".join(f"v({node})={value:.6g}" for node, value in levels.items())


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        band = int(float(os.environ["SIGNOFF_BAND"]))
    except (KeyError, ValueError) as error:
        print(f"range_switch: {error} (run it from signoff)", file=sys.stderr)
        sys.exit(1)
    try:
        nodes = bias_nodes()

        # RANGE steps from the other band into this one, clock path off
        step_header = folder / "step_header.spice"
        step_header.write_text(with_band(header, 1 - band))
        step = command_deck(ROOT / "benches/range_step.sp", step_header, netlist)
        run_decks([(folder / "step", "range_step", step)], 1)
        plan = read_plan(folder / "step/range_step.plan")
        data = read_wrdata(folder / "step/range_step.dat")
        time = data["time"]

        # duplex in this band from the bias levels at each time
        text = command_deck(ROOT / "benches/duplex.sp", header, netlist)
        include = f".include {ROOT}/benches/qnet_bias.ic"
        if text.count(include) != 1:
            raise MeasureError("duplex deck: expected one qnet_bias.ic include")
        decks = []
        for microseconds in TIMES_US:
            moment = plan["t_step"] + microseconds * 1e-6
            if moment > time[-1]:
                raise MeasureError(f"the step run ends before {microseconds} us")
            levels = {node: float(np.interp(moment, time, data[f"v({node})"])) for node in nodes}
            decks.append((folder / f"t{microseconds:g}us", text.replace(include, ic_line(levels))))
        decks.append((folder / "settled", text))

        run_decks([(path, "duplex", deck) for path, deck in decks], PROCESSES)

        cl = {}
        for path, _ in decks:
            cl[path.name] = duplex.evaluate(read_plan(path / "duplex.plan"), read_wrdata(path / "duplex.dat"),
                                            plateaus=False)[0]["cl_db"]
        out = {"cl_settled_db": cl["settled"]}
        settled_at = None
        for microseconds in TIMES_US:
            out[f"cl_{microseconds:g}us_db".replace(".", "p")] = cl[f"t{microseconds:g}us"]
        for microseconds in reversed(TIMES_US):
            if abs(cl[f"t{microseconds:g}us"] - cl["settled"]) > SETTLED_DB:
                break
            settled_at = microseconds
        if settled_at is None:
            raise MeasureError(f"CL is not within {SETTLED_DB} dB of settled at {TIMES_US[-1]} us")
        out["switch_us"] = settled_at
        print_figures(out)
    except (MeasureError, KeyError, OSError) as error:
        print(f"range_switch: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
