#!/usr/bin/env python3
"""Duplex figures of cs_qnet against its COM level and antenna-section angle, at typical."""
import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import audit  # noqa: E402
from records import MeasureError  # noqa: E402


def variant(netlist, r_com, angle):
    text = netlist.read_text()
    text, first = re.subn(r"r_com=\S+", f"r_com={r_com:g}", text, count=1)
    text, second = re.subn(r"th_h=\S+", f"th_h={{{angle:g}*pi_/180}}", text, count=1)
    if first != 1 or second != 1:
        raise MeasureError(f"{netlist}: no r_com or th_h parameter")
    return text


def with_tx_series(netlist, nanohenry):
    """cs_diplex with another value for the inductor between the TX high-pass capacitor and TX."""
    text = netlist.read_text()
    text, count = re.subn(r"^(XL4 txs TX ind_q10 l=)\S+", rf"\g<1>{nanohenry:g}n", text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{netlist}: no TX arm inductor XL4 txs TX")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--r-com", type=float, nargs="+", default=[40.0])
    parser.add_argument("--angle", type=float, nargs="+", default=[12.0])
    parser.add_argument("--corner", choices=["tt", "ss_hot"], default="tt")
    parser.add_argument("--tx-series", type=float, nargs="+", default=[0.0], help="nH, 0 keeps the sheet's value")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    kit = Path(audit.os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    netlists = ROOT / "build/netlist"
    corner = dict(audit.TYPICAL) if arguments.corner == "tt" else audit.settings({})
    inductors, switches = audit.probes(netlists, ROOT / "spice/cadmus_split.spice")
    jobs = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        points = itertools.product(arguments.r_com, arguments.angle, arguments.tx_series)
        for r_com, angle, series in points:
            folder = arguments.folder.resolve() / f"rcom{r_com:g}_angle{angle:g}_tx{series:g}n"
            folder.mkdir(parents=True, exist_ok=True)
            replaced = {"cs_qnet": folder / "cs_qnet.spice"}
            replaced["cs_qnet"].write_text(variant(netlists / "cs_qnet.spice", r_com, angle))
            if series:
                replaced["cs_diplex"] = folder / "cs_diplex.spice"
                replaced["cs_diplex"].write_text(with_tx_series(netlists / "cs_diplex.spice", series))
            for band in (0, 1):
                text = audit.deck(band, 0, corner, kit, netlists, inductors, switches, replaced)
                jobs[(r_com, angle, series, band)] = pool.submit(audit.simulate, folder / f"band{band}", text)
    print(f"{'r_com':>6} {'angle':>6} {'tx nH':>6} {'band':>4} {'cl_db':>6} {'il_db':>6} {'iso_db':>6} {'com_mV':>7}")
    for (r_com, angle, series, band), job in jobs.items():
        try:
            result = job.result()
        except MeasureError as error:
            print(f"{r_com:6g} {angle:6g} {series:6g} {band:4d} failed: {error}")
            continue
        print(f"{r_com:6g} {angle:6g} {series:6g} {band:4d} {result['cl_db']:6.2f} {result['il_db']:6.2f} "
              f"{result['iso_db']:6.1f} {result['com_tx_mv']:7.0f}")


if __name__ == "__main__":
    main()
