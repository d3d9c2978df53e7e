"""Synthetic bench records with known answers."""
import numpy as np

DT = 25e-12


def grid(start, stop, dt=DT):
    count = int(round((stop - start) / dt)) + 1
    return start + dt * np.arange(count)


def volts_for_dbm(dbm, resistance=50.0):
    """Peak amplitude that delivers dbm into resistance."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_plan(path, plan):
    with open(path, "w") as handle:
        for name, value in plan.items():
            handle.write(f"{name} {value}\n")
