#!/usr/bin/env python3
"""Sizing sweep for cs_clkdrv: runs the clkdrv testbench on a trial chain through signoff sim.

The trial chain is written as a netlist with the same devices and junction-area expressions
that xschem writes for cells/cs_clkdrv.sch, so the sheet's sizes can be copied from a row.

    python3 cells/cs_clkdrv_sweep.py 3/1.5,8/3.5,24/10,70/36 --corners tt,ss_hot,ff_hot

With --bank extracted the load is the drawn switch bank (build/layout/cs_swbank.gds, extracted
with capacitance as in signoff/cadmus_split.toml) instead of its schematic. The trial chain itself
is always the schematic one, without the wiring of its own layout: at p8/n4, p18/n13, p40/n17,
p84/n30 it reads 8.25 mW, 21.3 ps of dead time and a 56.4 ps rise at tt, upper high-band edge,
against 9.23 mW, 22.8 ps and 55.7 ps for the drawn block, so confirm a choice with the drawn block.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "sweep"
FINGER_MAX_UM = 7.0

FIGURES = ["p_drv_mw", "dead_min_ps", "dead_max_ps", "rise_ps", "fall_ps", "settle_pct",
           "width_spread_ps", "skew_spread_ps", "delay_rise_ps", "delay_fall_ps"]

AREAS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
         "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
         "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")

CONFIG = """include = "signoff/cadmus_core.limits.toml"

[library]
cells = ["cs_clkdrv", "cs_swbank"]
layout = ""
schematic = "build/sweep/{cell}.spice"

[[bench]]
name = "clkdrv"
deck = "benches/clkdrv.sp"

[[spec]]
name = "width_spread"
figure = "clkdrv.width_spread_ps"
max = 4.5
unit = "ps"
samples = 12
at = {band = 1, fpos = 0}

[[spec]]
name = "dead_min"
figure = "clkdrv.dead_min_ps"
min = 10
unit = "ps"
"""

# the drawn bank as the whole sign-off loads the drivers with it
BANK_CONFIG = """include = "signoff/cadmus_core.limits.toml"

[library]
cells = ["cs_swbank"]
layout = "build/layout/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "cs_swbank"
layout = "build/layout/cs_swbank.gds"
parasitics = "c"
"""


def parse_stage(text):
    """'24/10' or '24:4/10:2' gives (wp, nfp, wn, nfn); fingers default to at most 7 um each."""
    sizes = []
    for part in text.split("/"):
        width, _, fingers = part.partition(":")
        width = float(width)
        count = int(fingers) if fingers else max(1, -(-width // FINGER_MAX_UM))
        sizes.append((width, int(count)))
    if len(sizes) != 2:
        raise ValueError(f"stage {text!r} is not pfet/nfet")
    return sizes[0] + sizes[1]


def write_chain(stages, path):
    lines = [".subckt cs_clkdrv P0 P1 P2 P3 G0 G1 G2 G3 VDD VSS"]
    for path_index in range(4):
        nodes = [f"P{path_index}"] + [f"S{n}_{path_index}" for n in range(1, len(stages))]
        nodes.append(f"G{path_index}")
        for n, (wp, nfp, wn, nfn) in enumerate(stages):
            gate, drain = nodes[n], nodes[n + 1]
            lines.append(f"XMP{path_index}_{n + 1} {drain} {gate} VDD VDD sky130_fd_pr__pfet_01v8 "
                         f"L=0.15 W={wp:g} nf={nfp} {AREAS}")
            lines.append(f"XMN{path_index}_{n + 1} {drain} {gate} VSS VSS sky130_fd_pr__nfet_01v8 "
                         f"L=0.15 W={wn:g} nf={nfn} {AREAS}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def run(corners, points, samples, jobs):
    rows = []
    for band, fpos in points:
        command = ["signoff", "sim", str(WORK / "sweep.toml"), "clkdrv", "-j", str(jobs),
                   "--corner", corners, "--at", f"band={band}", "--at", f"fpos={fpos}",
                   "--samples", str(samples), "--out", str(WORK / "run")]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        found = False
        for line in result.stdout.splitlines():
            match = re.match(r"clkdrv (\S+) band=(\S+) fpos=(\S+)( mismatch)?: (.*)", line)
            if not match:
                continue
            found = True
            values = dict(item.split("=", 1) for item in match.group(5).split(", "))
            rows.append((match.group(1), band, fpos, bool(match.group(4)), values))
        if not found:
            sys.exit(result.stdout + result.stderr)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stages", help="pfet/nfet widths in um, first stage first, with commas")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_hot")
    parser.add_argument("--points", default="1:1,1:-1,0:1,0:-1", help="band:fpos pairs")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--bank", choices=["schematic", "extracted"], default="schematic",
                        help="load the chain with the switch bank's schematic or its extracted layout")
    args = parser.parse_args()

    stages = [parse_stage(text) for text in args.stages.split(",")]
    if len(stages) % 2:
        sys.exit("an odd number of stages inverts the phases")
    WORK.mkdir(parents=True, exist_ok=True)
    write_chain(stages, WORK / "cs_clkdrv.spice")
    subprocess.run(["make", "-s", "build/netlist/cs_swbank.spice"], cwd=ROOT, check=True)
    if args.bank == "extracted":
        subprocess.run(["make", "-s", "build/layout/cs_swbank.gds"], cwd=ROOT, check=True)
        (WORK / "bank.toml").write_text(BANK_CONFIG)
        subprocess.run(["signoff", "extract", str(WORK / "bank.toml"), "cs_swbank", "--to", str(WORK / "bank")],
                       cwd=ROOT, check=True, capture_output=True)
        shutil.copy(WORK / "bank" / "cs_swbank.spice", WORK / "cs_swbank.spice")
    else:
        shutil.copy(ROOT / "build/netlist/cs_swbank.spice", WORK / "cs_swbank.spice")
    (WORK / "sweep.toml").write_text(CONFIG)

    points = [tuple(point.split(":")) for point in args.points.split(",")]
    print(f"load: {args.bank} switch bank")
    print("chain " + ", ".join(f"p{wp:g}:{nfp}/n{wn:g}:{nfn}" for wp, nfp, wn, nfn in stages))
    print(f"{'corner':8} {'band':>4} {'fpos':>4} " + " ".join(f"{name[:12]:>12}" for name in FIGURES))
    for corner, band, fpos, mismatch, values in run(args.corners, points, args.samples, args.j):
        label = corner + (" mc" if mismatch else "")
        cells = []
        for name in FIGURES:
            text = values.get(name, "-")
            if mismatch and ".." in text:
                text = text.split("(")[0].split("..")[1]
            try:
                text = f"{float(text):.2f}"
            except ValueError:
                pass
            cells.append(f"{text:>12}")
        print(f"{label:8} {band:>4} {fpos:>4} " + " ".join(cells))


if __name__ == "__main__":
    main()
