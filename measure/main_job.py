"""Verdict of `make sim`: the main_tt row as signoff sim printed it for the two band-centre duplex runs."""
import re
import sys
from pathlib import Path

BANDS = {0: "low band, 440 MHz", 1: "high band, 910 MHz"}
ROW = re.compile(r"^row main_tt, (met|missed)\b.*: (-?[\d.e+-]+) dB .* at tt band=(\d)(?:\.0)? fpos=0(?:\.0)?$")
FIGURES = re.compile(r"^duplex tt band=(\d)(?:\.0)? fpos=0(?:\.0)?: (.*)$")
SHOWN = ("cl_db", "il_db", "iso_db", "rev_db", "p_clk_mw")


def read_log(path):
    """(band, met, job_db, figures) from one signoff sim log, or an error if a line is missing."""
    row = figures = None
    for line in Path(path).read_text().splitlines():
        if match := ROW.match(line):
            row = match
        elif match := FIGURES.match(line):
            figures = match
    if row is None or figures is None:
        raise ValueError(f"{path}: no main_tt row or duplex figures; the run did not finish (see the log)")
    values = dict(item.split("=") for item in figures.group(2).split(", "))
    return int(row.group(3)), row.group(1) == "met", float(row.group(2)), values


def main(paths):
    try:
        runs = sorted(read_log(path) for path in paths)
    except (OSError, ValueError) as error:
        print(f"main job: {error}", file=sys.stderr)
        print("MAIN JOB NOT RUN")
        return 2
    if sorted(band for band, *_ in runs) != sorted(BANDS):
        print("main job: a band-centre run is missing", file=sys.stderr)
        print("MAIN JOB NOT RUN")
        return 2

    print("main_tt at tt, band centres (whole macro, cs_swbank and cs_clkdrv extracted):")
    for band, met, job, values in runs:
        shown = ", ".join(f"{name} {float(values[name]):.2f}" for name in SHOWN)
        print(f"  {BANDS[band]:<19} {'met   ' if met else 'missed'} job_db {job:+.2f} dB  ({shown})")
    print("Every other row that these runs printed is in their logs; make check judges all rows at every corner.")
    if all(met for _, met, _, _ in runs):
        print("MAIN JOB MET: cadmus-split converts ANT to RX and TX to ANT and isolates TX from RX at tt")
        return 0
    print("MAIN JOB MISSED: see the band marked missed above")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
