import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
CASE = ROOT / "tests" / "cases" / "cadmus_split_symbol.sch"

# the nets that the test schematic puts on each pin
NETS = {"ANT": "antenna", "TX": "tx_in", "RX": "rx_if", "CLKP": "clock_p", "CLKN": "clock_n", "RANGE": "band",
        "EN": "enable", "ENO": "enable_out", "VDD": "vdd_core", "VSS": "vss_core"}


def subckt_ports():
    text = (ROOT / "spice" / "cadmus_split.spice").read_text()
    match = re.search(r"^\.subckt\s+cadmus_split\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, "spice/cadmus_split.spice has no .subckt cadmus_split line"
    return match.group(1).split()


def netlist(folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"no xschemrc at {rcfile}")

    # xschem can exit 1 without a netlist where HOME has no .xschem folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
                          "-o", str(folder), "-N", "symbol.spice", CASE.name],
                         cwd=CASE.parent, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return (folder / "symbol.spice").read_text()


def test_symbol_pins_follow_the_subckt(tmp_path):
    text = netlist(tmp_path)
    calls = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(calls) == 1, text
    call = calls[0]
    assert call[-1] == "cadmus_split"
    assert call[1:-1] == [NETS[port] for port in subckt_ports()]


def test_ports_are_those_of_the_readme():
    readme = (ROOT / "README.md").read_text()
    table = readme.split("## Ports", 1)[1].split("\n\n", 2)[1]
    names = []
    for row in table.splitlines()[2:]:
        names += [name.strip() for name in row.split("|")[1].split(",")]
    assert names == subckt_ports()
