"""Loss audit: where the power goes in a duplex run at the worst corner of each band."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from records import SPICEINIT, MeasureError, dbm, read_plan, read_wrdata, tone, window

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["cs_div2", "cs_clkdrv", "cs_swbank", "cs_qnet", "cs_diplex"]
INDUCTOR_CELLS = ["cs_qnet", "cs_diplex"]
SWITCH_DEVICE = "msky130_fd_pr__nfet_01v8"

# the worst corner, and the settings that one factor at a time puts back to typical
WORST = {"process": "ss", "rescap": "high", "vdd": 1.62, "temp": 85.0}
TYPICAL = {"process": "tt", "rescap": "typical", "vdd": 1.8, "temp": 27.0}
FACTORS = [("ss_hot", {}), ("caps", {"rescap": "typical"}), ("process", {"process": "tt"}),
           ("supply", {"vdd": 1.8}), ("temperature", {"temp": 27.0}), ("tt", dict(TYPICAL))]

# worst points of the last full run at ss_hot: both upper band edges
POINTS = [(0, 1), (1, 1)]


def settings(changes):
    corner = dict(WORST)
    corner.update(changes)
    return corner


def header(corner, kit):
    """Model includes of the kit's combined library for one process, res/cap corner, supply and temperature."""
    process, rescap = corner["process"], corner["rescap"]
    lines = [f"* audit at {process}, res and cap {rescap}, {corner['vdd']:g} V, {corner['temp']:g} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    level = "high" if rescap == "high" else "nom"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    for name in files:
        path = Path(kit) / name
        if not path.is_file():
            raise MeasureError(f"{path}: missing from the kit")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return lines


def instances(path, cell):
    """Instance names of `cell` in a SPICE file, lower case."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "xX" and cell in words:
            found.append(words[0].lower())
    return found


def probes(netlists, top):
    """Paths of every inductor model and switch inside the macro instance xdut."""
    inductors = []
    for cell in INDUCTOR_CELLS:
        parents = instances(top, cell)
        if len(parents) != 1:
            raise MeasureError(f"{top}: expected one instance of {cell}")
        for name in instances(netlists / f"{cell}.spice", "ind_q10"):
            inductors.append(f"xdut.{parents[0]}.{name}")
    banks = instances(top, "cs_swbank")
    switches = instances(netlists / "cs_swbank.spice", "sky130_fd_pr__nfet_01v8")
    if len(banks) != 1 or len(switches) != 4:
        raise MeasureError("expected one switch bank of four switches")
    switches = [f"xdut.{banks[0]}.{name}" for name in switches]
    if not inductors:
        raise MeasureError("no inductor models found")
    return inductors, switches


def deck(band, fpos, corner, kit, netlists, inductors, switches, replaced=None):
    bench = (ROOT / "benches/duplex.sp").read_text()
    body, control = bench.split(".control", 1)
    for folder in ("spice", "benches"):
        body = body.replace(f".include {folder}/", f".include {ROOT}/{folder}/")
    saved = ["v(ant)", "v(rx)", "v(tx)", "i(vdd)", "v(xdut.com)"]
    saved += [f"@r.{path}.r1[i]" for path in inductors] + [f"@r.{path}.r2[i]" for path in inductors]
    saved += [f"@m.{path}.{SWITCH_DEVICE}[id]" for path in switches]
    saved += [f"v(xdut.b{index})" for index in range(4)]
    plan_lines = [line for line in control.splitlines() if line.startswith("echo") and "duplex.plan" in line]
    lines = header(corner, kit) + [f".param band={band} fpos={fpos}"]
    replaced = replaced or {}
    lines += [f".include {replaced.get(cell, netlists / (cell + '.spice'))}" for cell in CELLS]
    lines += [f".include {ROOT}/spice/ind_q10.spice"]
    lines += [line for line in body.splitlines()[1:] if not line.startswith(".save")]
    lines += [".control", "save " + " ".join(saved), "run"]
    lines += plan_lines
    for kind, paths in (("r1", inductors), ("r2", inductors)):
        for path in paths:
            lines += [f"let rvalue = @r.{path}.{kind}[resistance]",
                      f"echo \"{path}.{kind} $&rvalue\" >> audit.res"]
    # the switch currents are integrated on the simulator's own time points, before linearize
    channels = [f"@m.{path}.{SWITCH_DEVICE}[id]" for path in switches] + ["v(xdut.com)"]
    channels += [f"v(xdut.b{index})" for index in range(4)]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata switches.dat " + " ".join(channels)]
    lines += ["linearize " + " ".join(saved), "wrdata duplex.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequencies(plan):
    f0, fm, offset = plan["f0_hz"], plan["fm_hz"], plan["offset_hz"]
    ftx = f0 + fm + offset
    return {
        "ant": [("f0 + o (TX out)", f0 + offset), ("2fM - f0 - o (TX image)", 2 * fm - f0 - offset),
                ("f0 + fM + o (TX through)", ftx), ("f0 + 2fM + o", f0 + 2 * fm + offset)],
        "tx": [("f0 + fM (ANT upper)", f0 + fm), ("f0 + 3fM (ANT)", f0 + 3 * fm),
               ("5fM - f0 (ANT)", 5 * fm - f0)],
        "rx": [("IF (ANT)", f0 - fm), ("IF + o (TX leak)", ftx - 2 * fm), ("fM", fm)],
        "node": [("f0 + 2fM + o", f0 + 2 * fm + offset), ("f0 + o", f0 + offset), ("f0", f0)],
    }


def dissipation(time, current, resistance, frequency=None):
    """Mean power in a resistor from its current, in all or at one frequency."""
    if frequency is None:
        return float(np.mean(current ** 2)) * resistance
    return abs(tone(time, current, frequency)) ** 2 / 2.0 * resistance


def mean_on_steps(time, values):
    """Time average of a record on uneven steps, by the trapezoid rule."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("record too short or not increasing in time")
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0]))


def analyse(folder):
    plan = read_plan(folder / "duplex.plan")
    data = read_wrdata(folder / "duplex.dat")
    resistances = {}
    for line in (folder / "audit.res").read_text().splitlines():
        name, value = line.split()
        resistances[name] = float(value)
    names = list(data)
    time_full = data["time"]
    columns = window(time_full, *[data[name] for name in names], start=plan["window_start"],
                     stop=plan["window_stop"])
    time, cut = columns[0], dict(zip(names, columns[1:]))
    f0, fm, offset = plan["f0_hz"], plan["fm_hz"], plan["offset_hz"]
    result = {
        "cl_db": plan["p_ant_dbm"] - dbm(tone(time, cut["v(rx)"], f0 - fm)),
        "il_db": plan["p_tx_dbm"] - dbm(tone(time, cut["v(ant)"], f0 + offset)),
        "iso_db": plan["p_tx_dbm"] - dbm(tone(time, cut["v(rx)"], f0 + fm + offset - 2 * fm)),
        "com_tx_mv": abs(tone(time, cut["v(xdut.com)"], f0 + fm + offset)) * 1e3,
        "ports": {}, "inductors": {}, "switches": {},
    }
    wanted = dbm(tone(time, cut["v(ant)"], f0 + offset))
    result["img_dbc"] = dbm(tone(time, cut["v(ant)"], 2 * fm - f0 - offset)) - wanted
    result["txf_dbc"] = dbm(tone(time, cut["v(ant)"], f0 + fm + offset)) - wanted
    for port, column in (("ant", "v(ant)"), ("tx", "v(tx)"), ("rx", "v(rx)")):
        result["ports"][port] = [(label, dbm(tone(time, cut[column], frequency)))
                                 for label, frequency in frequencies(plan)[port]]
    result["ports"]["node"] = [(label, max(abs(tone(time, cut[f"v(xdut.b{index})"], frequency))
                                           for index in range(4)) * 1e3)
                               for label, frequency in frequencies(plan)["node"]]
    available_ant = 1e-3 * 10 ** (plan["p_ant_dbm"] / 10)
    available_tx = 1e-3 * 10 ** (plan["p_tx_dbm"] / 10)
    for name in sorted({key.rsplit(".", 1)[0] for key in resistances}):
        at_f0 = at_tx = total = 0.0
        for kind in ("r1", "r2"):
            current = cut[f"@r.{name}.{kind}[i]"]
            value = resistances[f"{name}.{kind}"]
            at_f0 += dissipation(time, current, value, f0)
            at_tx += dissipation(time, current, value, f0 + offset)
            total += dissipation(time, current, value)
        result["inductors"][name] = (100 * at_f0 / available_ant, 100 * at_tx / available_tx,
                                     100 * total / available_tx)
    raw = read_wrdata(folder / "switches.dat")
    inside = (raw["time"] >= plan["window_start"]) & (raw["time"] <= plan["window_stop"])
    for column in raw:
        match = re.match(r"@m\.(.*)\." + SWITCH_DEVICE + r"\[id\]", column)
        if match:
            index = int(match.group(1)[-1])
            drop = raw["v(xdut.com)"] - raw[f"v(xdut.b{index})"]
            result["switches"][match.group(1)] = 100 * mean_on_steps(raw["time"][inside],
                                                                     (raw[column] * drop)[inside]) / available_tx
    if len(result["switches"]) != 4:
        raise MeasureError(f"{folder}: expected four switch currents")
    return result


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("duplex.dat", "switches.dat", "duplex.plan", "audit.res"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "audit.sp").write_text(text)
    # the kit's ngspice settings: BSIM's reading of nf against W, and one thread a run
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "audit.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise MeasureError(f"{folder}: ngspice failed, see run.log")
    return analyse(folder)


def table(rows, heads):
    widths = [max(len(str(row[column])) for row in rows + [heads]) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def report(results):
    out = []
    for (band, fpos), by_factor in results.items():
        name = "High" if band else "Low"
        out += [f"{name} band, fpos = {fpos:+d}, ss_hot", "", "CL and IL with one factor set back to typical", ""]
        rows = [(factor, f"{r['cl_db']:.2f}", f"{r['il_db']:.2f}", f"{r['iso_db']:.1f}",
                 f"{r['txf_dbc']:.1f}", f"{r['img_dbc']:.1f}") for factor, r in by_factor.items()]
        out += [table(rows, ["back to typical", "CL dB", "IL dB", "iso dB", "txf dBc", "img dBc"]), ""]
        worst = by_factor["ss_hot"]
        rows = [(port.upper(), label, f"{value:.1f}") for port in ("ant", "tx", "rx")
                for label, value in worst["ports"][port]]
        rows += [("B (largest)", label, f"{value:.0f} mV") for label, value in worst["ports"]["node"]]
        out += ["Tones at the ports at ss_hot (dBm into 50 ohm, switch nodes in mV peak)", "",
                table(rows, ["port", "tone", "level"]), ""]
        rows = [(path.split(".", 1)[1], f"{a:.2f}", f"{b:.2f}", f"{c:.2f}")
                for path, (a, b, c) in worst["inductors"].items()]
        rows += [(path.split(".", 1)[1], "", "", f"{value:.2f}") for path, value in worst["switches"].items()]
        out += ["Dissipation at ss_hot: at f0 in % of the available ANT power, at f0 + o and in all "
                "in % of the available TX power", "",
                table(rows, ["element", "f0 (ANT) %", "f0 + o (TX) %", "all (TX) %"]), ""]
    return "\n".join(out)


def point(text):
    """BAND:FPOS, for example 0:1 for the low band's upper edge."""
    try:
        band, fpos = (int(word) for word in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not BAND:FPOS") from None
    if band not in (0, 1) or fpos not in (-1, 0, 1):
        raise argparse.ArgumentTypeError(f"{text!r}: band is 0 or 1, fpos -1, 0 or 1")
    return band, fpos


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--points", nargs="+", metavar="BAND:FPOS", type=point, default=POINTS,
                        help="band and band position of each audited point (default: both upper edges)")
    arguments = parser.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    netlists = ROOT / "build/netlist"
    top = ROOT / "spice/cadmus_split.spice"
    try:
        inductors, switches = probes(netlists, top)
        work = {}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for band, fpos in arguments.points:
                for factor, changes in FACTORS:
                    text = deck(band, fpos, settings(changes), kit, netlists, inductors, switches)
                    folder = arguments.folder.resolve() / f"band{band}_fpos{fpos:+d}" / factor
                    work[(band, fpos, factor)] = pool.submit(simulate, folder, text)
        results = {}
        for (band, fpos, factor), job in work.items():
            results.setdefault((band, fpos), {})[factor] = job.result()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"audit: {error}", file=sys.stderr)
        sys.exit(1)
    text = report(results)
    (arguments.folder / "audit.rst").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
