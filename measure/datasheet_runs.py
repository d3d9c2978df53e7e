"""Datasheet runs on the duplex bench, outside the sign-off: TX compression and the RX port's match.

    datasheet_runs.py tx    duplex at TX levels from -10 to +6 dBm: IL and the stress figures
    datasheet_runs.py rx    duplex with ANT silent and a -30 dBm tone at the IF from the RX port
"""
import os
import re
import sys
from pathlib import Path

import duplex
import freqplan
from records import (ROOT, MeasureError, command_deck, print_figures, read_plan, read_wrdata, run_decks,
                     window)

TX_LEVELS = (-10, -6, -3, 0, 3, 6)
RX_LEVEL = -30.0
# runs side by side, one thread each
PROCESSES = 3


def edit(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"duplex deck: expected one line matching {pattern!r}")
    return text


def tx_deck(text, level):
    return edit(text, r"^\.param p_ant=\S+ p_tx=\S+$", f".param p_ant=-30 p_tx={level:g}")


def rx_deck(text):
    text = edit(text, r"^\.param p_ant=\S+ p_tx=\S+$", ".param p_ant=-200 p_tx=0")
    return edit(text, r"^RRX rx 0 50$",
                f"VRX rx_src 0 sin(0 {{sqrt(8*50*1e-3*pow(10, {RX_LEVEL:g}/10))}} {{f_if}})\nRRX rx_src rx 50")


def run(decks):
    """Run (folder, text) duplex decks and read each back."""
    run_decks([(folder, "duplex", text) for folder, text in decks], PROCESSES)
    return {folder: (read_plan(folder / "duplex.plan"), read_wrdata(folder / "duplex.dat")) for folder, _ in decks}


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("tx", "rx"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = command_deck(ROOT / "benches/duplex.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError) as error:
        print(f"datasheet_runs: {error} (run it from signoff)", file=sys.stderr)
        sys.exit(1)
    try:
        out = {}
        if mode == "tx":
            folders = {level: folder / f"tx{level:+d}" for level in TX_LEVELS}
            runs = run([(folders[level], tx_deck(text, level)) for level in TX_LEVELS])
            for level in TX_LEVELS:
                plan, data = runs[folders[level]]
                result = duplex.evaluate(plan, data, plateaus=False)[0]
                name = f"{'m' if level < 0 else 'p'}{abs(level)}"
                for figure in ("il_db", "cl_db", "iso_db", "vterm_max_v", "vnode_min_v"):
                    out[f"{figure}_{name}"] = result[figure]
                # the plateau reading needs the on channel within the threshold references
                try:
                    inside = (data["time"] >= plan["window_start"]) & (data["time"] < plan["window_stop"])
                    out[f"vgs_off_max_v_{name}"] = duplex.switch_voltages(plan, data, inside)["vgs_off_max_v"]
                except MeasureError as error:
                    print(f"TX {level:+d} dBm: no plateau figures, {error}")
        else:
            plan, data = run([(folder / "rx", rx_deck(text))])[folder / "rx"]
            time, rx = window(data["time"], data["v(rx)"], start=plan["window_start"], stop=plan["window_stop"])
            out["rl_rx_db"] = duplex.return_loss(time, rx, RX_LEVEL, plan["f0_hz"] - plan["fm_hz"])
            if abs(plan["f0_hz"] - plan["fm_hz"] - freqplan.F_IF) > 1.0:
                raise MeasureError("the RX tone is not at the IF")
        print_figures(out)
    except (MeasureError, KeyError, OSError) as error:
        print(f"datasheet_runs: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
