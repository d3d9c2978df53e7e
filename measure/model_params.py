"""Parameters of the real-number model from the block runs: switch conductance harmonics and network tables."""
import math
from pathlib import Path

import numpy as np

from records import MeasureError, read_plan, read_wrdata

# model port order; the network tables follow it
QNET_PORTS = ("b0", "b1", "b2", "b3", "ant")
DIPLEX_PORTS = ("com", "tx", "rx")
BANK_PORTS = ("com", "b0", "b1", "b2", "b3")
SAMPLES = 4096


def conductance(plan, data):
    """Channel conductance of each switch over one fM period, from the +dv and -dv copies of the clock path.

    Returns (period, samples), samples being a (4, SAMPLES) array on a uniform grid that starts where
    switch 0 rises through half of its peak, so that runs at other clock frequencies line up.
    """
    try:
        period = 1.0 / plan["fm_hz"]
        dv = plan["dv_v"]
        start, stop = plan["window_start"], plan["window_stop"]
    except KeyError as error:
        raise MeasureError(f"switch plan has no {error}") from None
    periods = int(round((stop - start) / period))
    if dv <= 0 or periods < 1:
        raise MeasureError("switch plan: dv and the window must be positive")
    if abs((stop - start) / period - periods) > 1e-3:
        raise MeasureError(f"switch window holds {(stop - start) / period:.4f} fM periods, not a whole number")
    time = data["time"]
    if start < time[0] or start + periods * period > time[-1] + 1e-12:
        raise MeasureError("switch record does not cover the window")

    fine = start + np.arange(periods * SAMPLES) * period / SAMPLES
    curves = []
    for index in range(4):
        traces = []
        for copy in ("xplus", "xminus"):
            try:
                traces.append(data[f"i(v.{copy}.vb{index})"])
            except KeyError:
                raise MeasureError(f"switch record has no i(v.{copy}.vb{index})") from None
        # current into the source's + node, so the channel's current from B to COM is its negative
        plus = -np.interp(fine, time, traces[0])
        minus = -np.interp(fine, time, traces[1])
        curves.append(((plus - minus) / (2 * dv)).reshape(periods, SAMPLES).mean(axis=0))
    curves = np.array(curves)

    peak = curves.max(axis=1)
    if np.any(peak <= 0) or np.ptp(peak) > 0.5 * peak.mean():
        raise MeasureError(f"switch peaks {peak} are not four conducting switches")
    rising = np.flatnonzero((curves[0] >= peak[0] / 2) & (np.roll(curves[0], 1) < peak[0] / 2))
    if len(rising) != 1:
        raise MeasureError(f"switch 0 rises {len(rising)} times in one period")
    # between the two samples about the crossing, so the origin does not move in steps of the grid
    first = rising[0]
    before, after = curves[0][first - 1], curves[0][first]
    shift = first - 1 + (peak[0] / 2 - before) / (after - before)
    grid = np.arange(SAMPLES)
    aligned = np.array([np.interp((grid + shift) % SAMPLES, grid, curve, period=SAMPLES) for curve in curves])
    return period, aligned


def harmonics(samples, count):
    """Fourier coefficients G_n = mean(g(t) exp(-j n 2 pi t / T)), n = 0 .. count, for each switch."""
    samples = np.atleast_2d(samples)
    if count >= samples.shape[1] // 2:
        raise MeasureError(f"{count} harmonics need more than {samples.shape[1]} samples a period")
    return np.fft.fft(samples, axis=1)[:, :count + 1] / samples.shape[1]


def check_order(period, samples):
    """Switch i must conduct a quarter period after switch i - 1."""
    grid = np.arange(samples.shape[1])
    centres = []
    for curve in samples:
        angle = np.angle(np.sum(curve * np.exp(2j * math.pi * grid / len(grid))))
        centres.append((angle / (2 * math.pi)) % 1.0)
    for index in range(1, 4):
        step = (centres[index] - centres[index - 1]) % 1.0
        if abs(step - 0.25) > 0.05:
            raise MeasureError(f"switch {index} follows switch {index - 1} by {step:.3f} of a period, not 1/4")


def read_ac(path):
    """Read an .ac wrdata file, in which every vector fills two columns (real, imaginary) of one name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 != 1:
        raise MeasureError(f"{path}: not an .ac record")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or len(data) == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    vectors = {"frequency": data[:, 0]}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise MeasureError(f"{path}: {names[column]} has no imaginary column")
        vectors[names[column]] = data[:, column] + 1j * data[:, column + 1]
    return vectors


def admittance(folder, block, ports, tables=("",)):
    """Admittance matrix Y[f, row, column] of a block, from one .ac run a port with the others shorted.

    A run BLOCK_TABLEPORT holds the currents into the + nodes of the port sources, so the current
    that the block draws at port q per volt at port p is -i(v_q). Tables follow one another in f.
    """
    frequency, matrix = [], []
    for table in tables:
        part = None
        for column, port in enumerate(ports):
            data = read_ac(Path(folder) / f"{block}_{table}{port}")
            if part is None:
                grid = data["frequency"]
                part = np.zeros((len(grid), len(ports), len(ports)), complex)
            elif len(data["frequency"]) != len(grid) or np.any(data["frequency"] != grid):
                raise MeasureError(f"{block}_{table}{port}: another frequency grid")
            for row, other in enumerate(ports):
                try:
                    part[:, row, column] = -data[f"i(v{block}_{other})"]
                except KeyError:
                    raise MeasureError(f"{block}_{table}{port}: no i(v{block}_{other})") from None
        frequency.append(grid)
        matrix.append(part)
    frequency = np.concatenate(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{block}: frequencies do not rise")
    return frequency, np.concatenate(matrix)


def capacitance(frequency, matrix):
    """Capacitance matrix of a purely capacitive block, from its admittance at the lowest frequency."""
    values = matrix[0].imag / (2 * math.pi * frequency[0])
    if np.max(np.abs(matrix[0].real)) > 0.05 * np.max(np.abs(matrix[0].imag)):
        raise MeasureError("the switch bank's off admittance is not capacitive")
    return values


def complex_tokens(values):
    return " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in np.ravel(values))


def write(path, corner, span, bank, bands):
    """Write the model's parameter file.

    bands maps RANGE (0, 1) to {"clock": [(fm, G[4, n])...], "frequency": f, "qnet": Y, "diplex": Y};
    every clock run of a band carries the same number of coefficients.
    """
    lines = [f"# cadmus-split model parameters at {corner}, written by measure/model_params.py",
             f"span {span:.9e}",
             "bank " + " ".join(f"{value:.9e}" for value in np.ravel(bank))]
    for band in sorted(bands):
        entry = bands[band]
        counts = {coefficients.shape for _, coefficients in entry["clock"]}
        if len(counts) != 1 or next(iter(counts))[0] != 4:
            raise MeasureError(f"band {band}: clock runs carry {sorted(counts)} coefficients")
        lines.append(f"band {band} clocks {len(entry['clock'])} coefficients {next(iter(counts))[1]} "
                     f"points {len(entry['frequency'])}")
        for fm, coefficients in sorted(entry["clock"], key=lambda item: item[0]):
            lines.append(f"fm {fm:.9e}")
            lines.extend(complex_tokens(row) for row in coefficients)
        for index, frequency in enumerate(entry["frequency"]):
            lines.append(f"{frequency:.9e} " + complex_tokens(entry["qnet"][index]) + " "
                         + complex_tokens(entry["diplex"][index]))
    Path(path).write_text("\n".join(lines) + "\n")
