"""Model bench: block runs give the model's parameters, the model runs in Icarus, and for 'cl' one
transistor duplex at mid-band gives the conversion loss to compare.

    model_bench.py cl            model and transistors at band centre (cl_err_db)
    model_bench.py band STEP     model CL over the band in STEP Hz (cl_max_db)
    model_bench.py sweep STEP    every model figure over the band, written to sweep.csv
"""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import model_params
from duplex import figures as duplex_figures
from records import MeasureError, print_figures, read_plan, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BANDS = {0: (400e6, 440e6, 480e6), 1: (860e6, 910e6, 960e6)}
F_IF = 20e6
# Harmonics kept either side of f0. The switch edges keep the answer moving until k reaches about 50
# in the low band and 31 in the high band (design notes, "Real-number model").
SPAN = {0: 25e9, 1: 32e9}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def header_for(text, band, fpos):
    """The corner's header with this run's band and fpos in place of any it had."""
    lines = [line for line in text.splitlines() if not re.match(r"\.param\s+(band|fpos)\s*=", line)]
    return "\n".join(lines + [f".param band={band}", f".param fpos={fpos}"]) + "\n"


def deck(bench, header, netlist):
    """A bench deck on the netlists that signoff hands to a command."""
    text = Path(bench).read_text()
    include = ".include spice/cadmus_split.spice"
    if include not in text:
        raise MeasureError(f"{bench}: no '{include}' line")
    text = text.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT}/spice/cadmus_split.spice")
    return text.replace(".include benches/", f".include {ROOT}/benches/")


def ngspice(folder, name, bench, header_text, netlist, band, fpos):
    """Run one bench deck in its own folder, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_for(header_text, band, fpos))
    (folder / f"{name}.sp").write_text(deck(ROOT / "benches" / bench, folder / "header.spice", netlist))
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        if subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise MeasureError(f"{folder}: ngspice failed, see run.log")
    if re.search(r"^Error", (folder / "run.log").read_text(), flags=re.MULTILINE):
        raise MeasureError(f"{folder}: ngspice reported an error, see run.log")


def parameters(work, header_text, netlist, band, positions, corner):
    """Clock runs at the given band positions and the network tables, into work/model.params."""
    clock = []
    top = 0.0
    for fpos in positions:
        folder = work / f"switch_{fpos:+d}"
        ngspice(folder, "switch", "model_switch.sp", header_text, netlist, band, fpos)
        plan = read_plan(folder / "switch.plan")
        period, samples = model_params.conductance(plan, read_wrdata(folder / "switch.dat"))
        model_params.check_order(period, samples)
        clock.append((plan["fm_hz"], samples))
        top = max(top, 2 * math.ceil(SPAN[band] / plan["fm_hz"]) + 1)
    clock = [(fm, model_params.harmonics(samples, top)) for fm, samples in clock]

    folder = work / "network"
    ngspice(folder, "network", "model_net.sp", header_text, netlist, band, 0)
    frequency, qnet = model_params.admittance(folder, "qnet", model_params.QNET_PORTS, ("", "coarse_"))
    diplex_frequency, diplex = model_params.admittance(folder, "diplex", model_params.DIPLEX_PORTS, ("", "coarse_"))
    if len(diplex_frequency) != len(frequency) or max(abs(diplex_frequency - frequency)) > 1.0:
        raise MeasureError("cs_qnet and cs_diplex tables are on other grids")
    bank = model_params.capacitance(*model_params.admittance(folder, "bank", model_params.BANK_PORTS))

    path = work / "model.params"
    model_params.write(path, corner, SPAN[band], bank,
                       {band: {"clock": clock, "frequency": frequency, "qnet": qnet, "diplex": diplex}})
    return path


def icarus(work, params, band, start, stop, step, mode):
    """Run the model's band sweep, and read back its rows."""
    binary = work / "model.vvp"
    sources = [str(ROOT / "model/cadmus_split.sv"), str(ROOT / "model/cadmus_split_sweep.sv")]
    with open(work / "icarus.log", "w") as log:
        if subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, stdout=log,
                          stderr=subprocess.STDOUT).returncode:
            raise MeasureError("iverilog failed, see icarus.log")
        out = work / f"{mode}.csv"
        command = ["vvp", "-n", str(binary), f"+params={params}", f"+out={out}", f"+band={band}",
                   f"+f_start={start:.6e}", f"+f_stop={stop:.6e}", f"+f_step={step:.6e}", f"+mode={mode}"]
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise MeasureError("the model failed, see icarus.log")
    return read_rows(out, round((stop - start) / step) + 1)


def read_rows(path, expected):
    try:
        with open(path) as handle:
            rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]
    except (OSError, ValueError, TypeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(rows) != expected:
        raise MeasureError(f"{path}: {len(rows)} rows, {expected} expected")
    return rows


def transistor_cl(work, header_text, netlist, band):
    """Conversion loss of one duplex run of the whole macro at band centre."""
    folder = work / "duplex"
    ngspice(folder, "duplex", "duplex.sp", header_text, netlist, band, 0)
    return duplex_figures(read_plan(folder / "duplex.plan"), read_wrdata(folder / "duplex.dat"))["cl_db"]


def main():
    try:
        mode = sys.argv[1]
        step = float(sys.argv[2]) if mode in ("band", "sweep") else None
        if mode not in ("cl", "band", "sweep") or (step is not None and step <= 0):
            raise ValueError
    except (IndexError, ValueError):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        band = float(os.environ["SIGNOFF_BAND"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError, OSError) as error:
        print(f"model: {error} (run it from signoff)", file=sys.stderr)
        sys.exit(1)
    try:
        if band not in BANDS:
            raise MeasureError(f"band {band}")
        band = int(band)
        low, centre, high = BANDS[band]
        if mode == "cl":
            params = parameters(work, header_text, netlist, band, [0], corner)
            model = icarus(work, params, band, centre, centre, 1e6, "cl")[0]["cl_db"]
            transistors = transistor_cl(work, header_text, netlist, band)
            print_figures({"cl_model_db": model, "cl_transistor_db": transistors,
                           "cl_err_db": abs(model - transistors)})
        else:
            params = parameters(work, header_text, netlist, band, [-1, 0, 1], corner)
            rows = icarus(work, params, band, low, high, step, "cl" if mode == "band" else "all")
            worst = max(rows, key=lambda row: row["cl_db"])
            out = {"cl_max_db": worst["cl_db"], "cl_max_f0_mhz": worst["f0_hz"] / 1e6,
                   "cl_min_db": min(row["cl_db"] for row in rows)}
            if mode == "sweep":
                out.update({"il_max_db": max(row["il_db"] for row in rows),
                            "iso_min_db": min(row["iso_db"] for row in rows),
                            "rev_max_db": max(row["rev_db"] for row in rows)})
            print_figures(out)
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
