#!/usr/bin/env python3
"""Writes benches/qnet_bias.ic: every band-switch bias node of cs_qnet at its DC level."""
import sys
import textwrap
from pathlib import Path

HEADER = """\
* Written by benches/qnet_bias.py from the cs_qnet netlist (make qnet-bias); do not edit.
* Band-switch bias nodes of cs_qnet at their DC level: rng (VDD) in the high band, 0 V in the low.
* They charge through their bias resistors with 70 to 110 ns time constants after power-up, which
* the RF benches would otherwise carry into their windows. A node name that no longer exists stops
* the run with an .ic error.
"""


def bias_nodes(netlist):
    """Far terminal of every poly resistor hung from rng."""
    nodes = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 3 and "sky130_fd_pr__res_high_po" in words and words[1] == "rng":
            nodes.append(words[2].lower())
    if not nodes:
        sys.exit(f"{netlist}: no bias resistor on rng")
    return nodes


def main():
    netlist, out = sys.argv[1], sys.argv[2]
    terms = " ".join(f"v(xdut.xq.{node})={{range_v}}" for node in ["rng"] + bias_nodes(netlist))
    lines = textwrap.wrap(".ic " + terms, width=96, break_on_hyphens=False)
    Path(out).write_text(HEADER + "\n+ ".join(lines) + "\n")


if __name__ == "__main__":
    main()
