"""Slope of the lower third-order product between two tone levels, on the iip3 bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

from iip3 import figures
from records import ROOT, SPICEINIT, MeasureError, command_deck, print_figures, read_plan, read_wrdata

# the iip3 bench's level and 5 dB above it, both clear of the floor and of 1 dB compression
LEVELS = (-7.5, -2.5)


def deck(bench, header, netlist, level):
    """The iip3 bench at one tone level, on the netlists that signoff hands to a command."""
    text, count = re.subn(r"^\.param p_tone=\S+", f".param p_tone={level:g}", command_deck(bench, header, netlist),
                          flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{bench}: expected one '.param p_tone=' line")
    return text


def product_dbm(result, level):
    """Lower third-order product at RX, in dBm, from the figures of one run."""
    return result["im3_dbc"] + level - result["cl_lower_db"]


def slope(results):
    (low, low_result), (high, high_result) = sorted(results.items())
    return (product_dbm(high_result, high) - product_dbm(low_result, low)) / (high - low)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"iip3_slope: {error} is not set", file=sys.stderr)
        sys.exit(1)
    try:
        runs = {}
        for level in LEVELS:
            work = folder / f"tone{level:+g}"
            work.mkdir(exist_ok=True)
            (work / "iip3.sp").write_text(deck(ROOT / "benches/iip3.sp", header, netlist, level))
            (work / ".spiceinit").write_text(SPICEINIT)
            log = open(work / "run.log", "w")
            runs[level] = (work, subprocess.Popen(["ngspice", "-b", "iip3.sp"], cwd=work, stdout=log,
                                                  stderr=subprocess.STDOUT))
        results = {}
        for level, (work, process) in runs.items():
            if process.wait() != 0:
                raise MeasureError(f"{work}: ngspice failed, see run.log")
            results[level] = figures(read_plan(work / "iip3.plan"), read_wrdata(work / "iip3.dat"))
        out = {"im3_slope": slope(results)}
        for level, result in results.items():
            out[f"iip3_dbm_{-level:g}".replace(".", "p")] = result["iip3_dbm"]
        print_figures(out)
    except (MeasureError, KeyError, OSError) as error:
        print(f"iip3_slope: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
