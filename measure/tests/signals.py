"""Synthetic bench records with known answers."""
import numpy as np

import rfpath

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


# the four path switches and one band switch, as rfpath would find them
PATH = rfpath.RfPath(
    [rfpath.Switch(f"path switch {index}", {"drain": "v(xdut.com)", "gate": f"v(xdut.g{index})",
                                            "source": f"v(xdut.b{index})", "body": None})
     for index in range(4)]
    + [rfpath.Switch("xdut.xq.xm0p", {"drain": "v(xdut.xq.x0p)", "gate": "v(xdut.xq.rangeb)",
                                      "source": "v(xdut.xq.y0p)", "body": None})],
    ["v(xdut.com)"] + [f"v(xdut.b{index})" for index in range(4)]
    + ["v(ant)", "v(tx)", "v(rx)", "v(xdut.xq.x0p)", "v(xdut.xq.y0p)"])


def one_path_network():
    """cs_qnet admittances on two frequencies: B0 shorted to ANT by 10 S, B1 to B3 on 1 S to ground."""
    qnet = np.zeros((2, 5, 5), complex)
    qnet[:, 0, 0] = qnet[:, 4, 4] = 10
    qnet[:, 0, 4] = qnet[:, 4, 0] = -10
    for branch in (1, 2, 3):
        qnet[:, branch, branch] = 1
    return qnet
