#!/usr/bin/env python3
"""Writes benches/qnet_bias.ic: every band-switch bias node of cs_qnet at its DC level."""
import re
import sys
from pathlib import Path

HEADER = """\
* Written by benches/qnet_bias.py from the cs_qnet netlist (make qnet-bias); do not edit.
* Band-switch bias nodes of cs_qnet at their DC level in each band, from band and vdd. The bias
* lines settle over tens of microseconds after power-up, which the RF benches would otherwise
* carry into their windows. A node name that no longer exists stops the run with an .ic error.
"""

# RANGE decode outputs, high in the band named
DECODE = {"rng": 1, "rangeb": 0}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def resistors(lines):
    """Both ends of every poly resistor, lower case."""
    ends = []
    for line in lines:
        words = line.split()
        if len(words) > 3 and "sky130_fd_pr__res_high_po" in words:
            ends.append((words[1].lower(), words[2].lower()))
    return ends


def parameter(lines, name):
    for line in lines:
        if line.lower().startswith(".param"):
            found = re.search(rf"\b{name}=([0-9.eE+-]+)(\s|$)", line)
            if found:
                return float(found.group(1))
    sys.exit(f"no numeric .param {name} in the cs_qnet netlist")


def levels(lines):
    """DC level of every bias node as a pair (high band, low band) of expressions in vdd."""
    ends = resistors(lines)
    level = {name: ("vdd", "0") if high else ("0", "vdd") for name, high in DECODE.items()}

    # a bias line: one resistor from a decode output, one from VDD and one to VSS
    bias_lines = {}
    for node in {end for pair in ends for end in pair}:
        others = {b if a == node else a for a, b in ends if node in (a, b)}
        decode = others & set(DECODE)
        if len(decode) == 1 and {"vdd", "vss"} <= others:
            bias_lines[node] = decode.pop()
    if bias_lines:
        on, off = parameter(lines, "bias_on"), parameter(lines, "bias_off")
        for node, decode in bias_lines.items():
            # the line is at bias_off while its decode output is high (its banks open)
            high_band = off if DECODE[decode] else on
            low_band = on if DECODE[decode] else off
            level[node] = (f"{high_band:g}*vdd", f"{low_band:g}*vdd")

    # bank terminals hang from a decode output or a line
    terminals = {}
    for a, b in ends:
        for near, far in ((a, b), (b, a)):
            if far in level and near not in level and near not in ("vdd", "vss"):
                terminals[near] = level[far]
    if not terminals:
        sys.exit("no band-switch terminal hangs from a bias node in the cs_qnet netlist")
    return {**{name: level[name] for name in DECODE}, **{n: level[n] for n in sorted(bias_lines)}, **terminals}


def main():
    netlist, out = sys.argv[1], sys.argv[2]
    lines = logical_lines(Path(netlist).read_text())
    terms = [f"v(xdut.xq.{node})={{band > 0.5 ? {high} : {low}}}" for node, (high, low) in levels(lines).items()]
    Path(out).write_text(HEADER + ".ic " + "\n+ ".join(terms) + "\n")


if __name__ == "__main__":
    main()
