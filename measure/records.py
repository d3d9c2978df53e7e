"""Waveform files written by the benches, and single-bin tone measurement."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent

# the kit's ngspice settings: BSIM's reading of nf against W, and one thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class MeasureError(Exception):
    pass


def command_deck(bench, header, netlist):
    """A bench deck on the header and netlist that signoff hands to a command."""
    text = Path(bench).read_text()
    include = ".include spice/cadmus_split.spice"
    if include not in text:
        raise MeasureError(f"{bench}: no '{include}' line")
    text = text.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT}/spice/cadmus_split.spice")
    return text.replace(".include benches/", f".include {ROOT}/benches/")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_plan(path):
    """Read the 'name value' lines that a deck echoes before its run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    plan = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            plan[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return plan


def vector_name(name):
    """The name a deck would use for a vector that 'wrdata FILE all' writes bare."""
    if name in ("time", "frequency") or "(" in name or name.startswith("@"):
        return name
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return f"v({name})"


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")

    # 'wrdata FILE all' repeats the time scale as a vector of its own
    vectors = {}
    for column, name in enumerate(names):
        name = vector_name(name)
        if name in vectors:
            if not np.array_equal(vectors[name], data[:, column]):
                raise MeasureError(f"{path}: two different columns named {name}")
            continue
        vectors[name] = data[:, column]
    return vectors


def window(time, *signals, start, stop):
    """Cut a uniform record to [start, stop), one sample per step, no repeated end point."""
    step = np.diff(time)
    if len(step) == 0 or np.any(step <= 0):
        raise MeasureError("time is not increasing")
    if np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("time grid is not uniform (linearize before wrdata)")
    dt = step.mean()
    first = int(round((start - time[0]) / dt))
    count = int(round((stop - start) / dt))
    if first < 0 or first + count > len(time):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    cut = slice(first, first + count)
    return (time[cut],) + tuple(signal[cut] for signal in signals)


def tone(time, signal, frequency):
    """Complex amplitude (peak) of one tone; the record must hold whole cycles of it."""
    count = len(time)
    if count < 4:
        raise MeasureError("record too short")
    dt = (time[-1] - time[0]) / (count - 1)
    cycles = frequency * dt * count
    if abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"{frequency:g} Hz is not on the record's grid ({cycles:.4f} cycles)")
    phase = np.exp(-2j * math.pi * frequency * (time - time[0]))
    return 2.0 * np.mean(signal * phase)


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a peak amplitude across a resistance."""
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power <= 0:
        return -300.0
    return 10.0 * math.log10(power / 1e-3)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def run_post(bench, figures):
    """Entry point of a bench's post script: read BENCH.plan and BENCH.dat, print the figures."""
    try:
        folder = run_dir()
        print_figures(figures(read_plan(folder / f"{bench}.plan"), read_wrdata(folder / f"{bench}.dat")))
    except (MeasureError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def run_decks(decks, processes):
    """Run (folder, name, text) ngspice decks, at most `processes` at once, one thread each."""
    waiting, running = list(decks), []
    try:
        while waiting or running:
            while waiting and len(running) < processes:
                folder, name, text = waiting.pop(0)
                folder.mkdir(parents=True, exist_ok=True)
                (folder / f"{name}.sp").write_text(text)
                (folder / ".spiceinit").write_text(SPICEINIT)
                log = open(folder / "run.log", "w")
                running.append((folder, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                              stdout=log, stderr=subprocess.STDOUT)))
            folder, log, process = running.pop(0)
            code = process.wait()
            log.close()
            if code:
                raise MeasureError(f"{folder}: ngspice failed, see run.log")
    finally:
        for _, log, process in running:
            process.kill()
            log.close()
