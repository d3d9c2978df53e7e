#!/usr/bin/env python3
"""Writes benches/qnet_probe.inc: the .save lines of the duplex deck for the RF-path transistors and nodes."""
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from records import MeasureError  # noqa: E402
from rfpath import rf_path  # noqa: E402

HEADER = """\
* Written by benches/qnet_probe.py from the cs_qnet netlist (make qnet-probe); do not edit.
* Terminals of the path and band switches and every RF-path node, read by measure/duplex.py for the
* switch stress figures. The measure derives the same list from the netlist and stops on a missing
* column, so a netlist that has moved on from this file fails the duplex run.
"""


def main():
    netlist, out = sys.argv[1], sys.argv[2]
    try:
        columns = rf_path(qnet=netlist).columns()
    except MeasureError as error:
        sys.exit(str(error))
    lines = textwrap.wrap(".save " + " ".join(columns), width=96, break_on_hyphens=False)
    Path(out).write_text(HEADER + "\n+ ".join(lines) + "\n")


if __name__ == "__main__":
    main()
