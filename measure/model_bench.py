"""Model bench: block runs give the model's parameters, the model runs in Icarus, and for 'cl' one
transistor duplex at mid-band gives the conversion loss and isolation to compare.

    model_bench.py cl            model and transistors at band centre (cl_err_db, iso_err_db)
    model_bench.py band STEP     model CL and isolation over the band in STEP Hz (cl_max_db, iso_min_db)
    model_bench.py sweep STEP    every model figure over the band, written to sweep.csv
"""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import freqplan
import model_params
from duplex import figures as duplex_figures
from records import ROOT, SPICEINIT, MeasureError, command_deck, print_figures, read_plan, read_wrdata, tone, window

BANDS = {band: (freqplan.band_edges(band)[0], freqplan.f0(band), freqplan.band_edges(band)[1])
         for band in freqplan.BAND_CENTRE}
# Harmonics kept either side of f0. The switch edges keep the answer moving until k reaches about 50
# in the low band and 31 in the high band (design notes, "Real-number model").
SPAN = {0: 25e9, 1: 32e9}
# Block runs and model points are independent, so a run takes up to this many processes, each of
# one thread. It sits at the end of the sign-off, when most workers are idle.
PROCESSES = max(1, min(4, os.cpu_count() or 1))


def header_for(text, band, fpos):
    """The corner's header with this run's band and fpos in place of any it had."""
    lines = [line for line in text.splitlines() if not re.match(r"\.param\s+(band|fpos)\s*=", line)]
    return "\n".join(lines + [f".param band={band}", f".param fpos={fpos}"]) + "\n"


def start_ngspice(folder, name, bench, header_text, netlist, band, fpos):
    """Start one bench deck in its own folder, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_for(header_text, band, fpos))
    (folder / f"{name}.sp").write_text(command_deck(ROOT / "benches" / bench, folder / "header.spice", netlist))
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = open(folder / "run.log", "w")
    return folder, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                         stderr=subprocess.STDOUT)


def finish_ngspice(folder, log, process):
    code = process.wait()
    log.close()
    if code:
        raise MeasureError(f"{folder}: ngspice failed, see run.log")
    if re.search(r"^Error", (folder / "run.log").read_text(), flags=re.MULTILINE):
        raise MeasureError(f"{folder}: ngspice reported an error, see run.log")


def ngspice(jobs, header_text, netlist, band):
    """Run (folder, name, bench, fpos) jobs, at most PROCESSES at once."""
    waiting = list(jobs)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < PROCESSES:
                folder, name, bench, fpos = waiting.pop(0)
                running.append(start_ngspice(folder, name, bench, header_text, netlist, band, fpos))
            finish_ngspice(*running.pop(0))
    finally:
        for _, log, process in running:
            process.kill()
            log.close()


def parameters(work, header_text, netlist, band, positions, corner, extra=()):
    """Clock runs at the given band positions and the network tables, into work/model.params.

    Extra ngspice jobs run alongside them.
    """
    jobs = [(work / f"switch_{fpos:+d}", "switch", "model_switch.sp", fpos) for fpos in positions]
    ngspice(jobs + [(work / "network", "network", "model_net.sp", 0)] + list(extra), header_text, netlist, band)

    clock = []
    top = 0.0
    for folder, _, _, _ in jobs:
        plan = read_plan(folder / "switch.plan")
        period, samples = model_params.conductance(plan, read_wrdata(folder / "switch.dat"))
        model_params.check_order(period, samples)
        clock.append((plan["fm_hz"], samples))
        top = max(top, 2 * math.ceil(SPAN[band] / plan["fm_hz"]) + 1)
    clock = [(fm, model_params.harmonics(samples, top)) for fm, samples in clock]

    folder = work / "network"
    frequency, qnet = model_params.admittance(folder, "qnet", model_params.QNET_PORTS, ("", "coarse_"))
    diplex_frequency, diplex = model_params.admittance(folder, "diplex", model_params.DIPLEX_PORTS, ("", "coarse_"))
    if len(diplex_frequency) != len(frequency) or max(abs(diplex_frequency - frequency)) > 1.0:
        raise MeasureError("cs_qnet and cs_diplex tables are on other grids")
    bank = model_params.capacitance(*model_params.admittance(folder, "bank", model_params.BANK_PORTS))

    path = work / "model.params"
    model_params.write(path, corner, SPAN[band], bank,
                       {band: {"clock": clock, "frequency": frequency, "qnet": qnet, "diplex": diplex}})
    return path


def chunks(count, parts):
    """Split point indices 0 .. count - 1 into at most `parts` runs of neighbours."""
    parts = max(1, min(parts, count))
    edges = [round(index * count / parts) for index in range(parts + 1)]
    return [(edges[index], edges[index + 1] - 1) for index in range(parts)]


def icarus(work, params, band, start, stop, step, mode):
    """Run the model's band sweep in up to PROCESSES pieces, and read back its rows in order."""
    binary = work / "model.vvp"
    sources = [str(ROOT / "model/cadmus_split.sv"), str(ROOT / "model/cadmus_split_sweep.sv")]
    count = round((stop - start) / step) + 1
    with open(work / "icarus.log", "w") as log:
        if subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, stdout=log,
                          stderr=subprocess.STDOUT).returncode:
            raise MeasureError("iverilog failed, see icarus.log")
    runs = []
    for part, (first, last) in enumerate(chunks(count, PROCESSES)):
        out = work / f"{mode}_{part}.csv"
        command = ["vvp", "-n", str(binary), f"+params={params}", f"+out={out}", f"+band={band}",
                   f"+f_start={start + first * step:.6e}", f"+f_stop={start + last * step:.6e}",
                   f"+f_step={step:.6e}", f"+tx_offset={freqplan.TX_OFFSET:.6e}", f"+mode={mode}"]
        log = open(work / f"icarus_{part}.log", "w")
        runs.append((out, last - first + 1, log, subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for out, _, log, process in runs:
        if process.wait():
            failed.append(out)
        log.close()
    if failed:
        raise MeasureError(f"the model failed, see icarus_*.log beside {failed[0].name}")
    rows = [row for out, expected, _, _ in runs for row in read_rows(out, expected)]
    with open(work / f"{mode}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


def read_rows(path, expected):
    try:
        with open(path) as handle:
            rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]
    except (OSError, ValueError, TypeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(rows) != expected:
        raise MeasureError(f"{path}: {len(rows)} rows, {expected} expected")
    return rows


def transistor_figures(plan, data, path=None):
    """Conversion loss, isolation and COM's TX tone of the duplex run of the whole macro at band centre."""
    try:
        figures = duplex_figures(plan, data, path)
        time, com = window(data["time"], data["v(xdut.com)"], start=plan["window_start"], stop=plan["window_stop"])
    except KeyError as error:
        raise MeasureError(f"duplex record has no {error}") from None
    ftx = plan["f0_hz"] + plan["fm_hz"] + plan["offset_hz"]
    return figures["cl_db"], figures["iso_db"], abs(tone(time, com, ftx))


def band_figures(rows, sweep):
    """Worst conversion loss and isolation over the band, and for a sweep the other worst figures."""
    try:
        worst = max(rows, key=lambda row: row["cl_db"])
        leak = min(rows, key=lambda row: row["iso_db"])
        out = {"cl_max_db": worst["cl_db"], "cl_max_f0_mhz": worst["f0_hz"] / 1e6,
               "cl_min_db": min(row["cl_db"] for row in rows),
               "iso_min_db": leak["iso_db"], "iso_min_f0_mhz": leak["f0_hz"] / 1e6}
        if sweep:
            out.update({"il_max_db": max(row["il_db"] for row in rows),
                        "rev_max_db": max(row["rev_db"] for row in rows)})
    except KeyError as error:
        raise MeasureError(f"the model's rows have no {error}") from None
    except ValueError:
        raise MeasureError("the model gave no rows") from None
    return out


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
            duplex = (work / "duplex", "duplex", "duplex.sp", 0)
            params = parameters(work, header_text, netlist, band, [0], corner, [duplex])
            model = icarus(work, params, band, centre, centre, 1e6, "all")[0]
            cl, iso, com = transistor_figures(read_plan(duplex[0] / "duplex.plan"),
                                              read_wrdata(duplex[0] / "duplex.dat"))
            print_figures({"cl_model_db": model["cl_db"], "cl_transistor_db": cl,
                           "cl_err_db": abs(model["cl_db"] - cl),
                           "iso_model_db": model["iso_db"], "iso_transistor_db": iso,
                           "iso_err_db": abs(model["iso_db"] - iso),
                           "com_tx_bench_v": read_plan(work / "switch_+0" / "switch.plan")["com_tx_v"],
                           "com_tx_transistor_v": com})
        else:
            params = parameters(work, header_text, netlist, band, [-1, 0, 1], corner)
            rows = icarus(work, params, band, low, high, step, "all")
            print_figures(band_figures(rows, mode == "sweep"))
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
