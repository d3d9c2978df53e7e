"""The results tables of doc/datasheet.rst and README.md, from the report folder of a whole sign-off run.

    datasheet_table.py REPORT_FOLDER            print the datasheet's electrical tables
    datasheet_table.py REPORT_FOLDER --write    rewrite every generated region of both files
"""
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# configuration, its report folder name, and the table it goes to
CONFIGS = [
    ("signoff/cadmus_split.limits.toml", "cadmus_split"),
    ("signoff/cadmus_split.toml", "cadmus_split"),
    ("signoff/cs_clkdrv.toml", "cs_clkdrv"),
    ("signoff/cs_swbank.toml", "cs_swbank"),
]
MACRO_BENCHES = {"duplex", "iip3", "iip3_slope", "startup", "nf", "model", "model_band", "vth"}

LABELS = {
    "main_tt": "smallest margin of a duplex run (job_db), tt",
    "main": "smallest margin of a duplex run (job_db), every corner",
    "cl_low": "ANT-to-RX conversion loss, low band",
    "cl_high": "ANT-to-RX conversion loss, high band",
    "il_low": "TX-to-ANT insertion loss, low band",
    "il_high": "TX-to-ANT insertion loss, high band",
    "iso": "TX-to-RX isolation",
    "iso_mc": "TX-to-RX isolation, high-band centre, mismatch samples",
    "rev": "ANT-to-TX reverse transmission",
    "iip3_high": "ANT-to-RX IIP3, high band",
    "startup": "bench-clock cycles to the quadrature sequence",
    "p_clk": "clock-path power, high band, tt",
    "model_cl": "model against transistors, conversion loss",
    "model_cl_low": "model conversion loss over the low band, worst of 5 MHz steps",
    "model_iso": "model against transistors, isolation at band centre",
    "model_iso_low": "model isolation over the low band, worst of 5 MHz steps",
    "clkstop_p": "largest P level, clock stopped, TX at 0 dBm",
    "clkstop_g": "largest gate level, clock stopped, TX at 0 dBm",
    "clkstop_power": "supply power, clock stopped",
    "clkstop_switch_off": "largest off-switch gate-to-channel voltage, clock stopped",
    "clkstop_switch_stress": "largest RF-path nfet_01v8 terminal voltage, clock stopped",
    "clkstop_rf_node_min": "lowest RF-path node voltage, clock stopped",
    "iso_35": "isolation at band centre (stretch)",
    "nf": "noise figure, a .noise estimate (stretch)",
    "iip3_slope": "slope of the IIP3 product, -7.5 to -2.5 dBm per tone",
    "switch_off": "largest gate-to-channel voltage of an off switch",
    "switch_on": "smallest overdrive of an on switch at the TX crest",
    "switch_stress": "largest voltage between two terminals of an RF-path nfet_01v8",
    "rf_node_min": "lowest RF-path node voltage",
    "switch_vth": "switch finger threshold at 100 nA W/L",
    "diplex_tx_loss": "TX high-pass arm dissipation, 780 to 1900 MHz",
    "diplex_rx_loss": "RX low-pass loss at the IF",
    "diplex_rx_rejection": "RX rejection of fM, 380 to 940 MHz",
    "div2_power": "divider power, 1880 MHz clock",
    "div2_gap_min": "P gap at VDD/2, smallest of four",
    "div2_gap_max": "P gap at VDD/2, largest of four",
    "div2_width": "P width spread, % of the fM period",
    "div2_width_top": "P width spread, 1880 MHz clock",
    "div2_width_mc": "P width spread, high-band centre, mismatch samples",
    "div2_order_mc": "P rises of 32 that break the P0..P3 order at fM, band edges, mismatch samples",
    "div2_phase": "P edge spacing error, % of the period",
    "clkdrv_power": "driver power, fM = 940 MHz",
    "clkdrv_dead_min": "G dead time at 0.15 V, smallest of four",
    "clkdrv_dead_max": "G dead time at 0.15 V, largest of four",
    "clkdrv_settle": "driver node settling, % of VDD",
    "clkdrv_rise": "G rise time, 10 to 90 %",
    "clkdrv_fall": "G fall time, 90 to 10 %",
    "clkdrv_width_spread": "width spread added by the drivers, mismatch samples",
    "clkdrv_skew_spread": "P-to-G delay spread, mismatch samples",
    "swbank_ron": "switch on-resistance with the layout resistance, worst of four",
    "swbank_spread": "on-resistance spread, mismatch samples",
    "qnet_loss": "network loss, forward sequence",
    "qnet_loss_spread": "spread of the branch shares of ANT",
    "qnet_phase": "branch phase error",
    "qnet_ports": "port admittance spread, forward sequence",
    "qnet_mode_rl": "converted-mode return loss over the band",
    "qnet_mode_rl_img": "converted-mode return loss at the image",
    "dead_min": "G dead time at 0.15 V, upper high-band edge, smallest of four",
    "ron": "switch on-resistance with the layout resistance, worst of four",
}

BAND = {0: "low", 1: "high"}
EDGE = {-1: "lower edge", 1: "upper edge"}

# The duplex testbench places TX one 10 MHz bin above f0 + fM, so these are read 10 MHz above the
# band point that a run names (benches/freqplan.inc).
ABOVE = {"duplex.il_db", "duplex.iso_db", "duplex.rev_db"}
ISO_EDGES = ("Isolation at the band edges themselves is lower than the iso row's figures, "
             "and the sign-off does not read it.")


def number(value, unit):
    if value is None:
        return ""
    if value == 0:
        text = "0"
    elif abs(value) >= 10:
        text = f"{value:.1f}"
    elif abs(value) >= 0.01:
        text = f"{value:.2f}"
    else:
        text = f"{value:.2g}"
    if unit == "dBm" and value > 0:
        text = "+" + text
    return text


def place(where, above=False):
    """'ss_hot band=0 fpos=1 sample 3' to 'ss_hot, low band upper edge, sample 3', or with above
    to 'ss_hot, 10 MHz above the upper low-band edge, sample 3'."""
    words = dict(re.findall(r"(band|fpos)=(-?\d+)", where))
    corner = where.split()[0]
    parts = [corner]
    if "band" in words:
        band = BAND[int(words["band"])]
        if "fpos" in words and int(words["fpos"]) != 0:
            edge = EDGE[int(words["fpos"])]
            parts.append(f"10 MHz above the {edge.split()[0]} {band}-band edge" if above
                         else f"{band} band {edge}")
        elif "fpos" in words:
            parts.append(f"10 MHz above {band}-band centre" if above else f"{band}-band centre")
        else:
            parts.append(f"{band} band")
    sample = re.search(r"sample (\d+)", where)
    if sample:
        parts.append(f"sample {sample.group(1)}")
    return ", ".join(parts)


def point(where):
    corner = where.split()[0]
    words = {key: int(value) for key, value in re.findall(r"(band|fpos)=(-?\d+)", where)}
    return corner, words.get("band"), words.get("fpos"), "sample" in where


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "min" in spec:
        return f">= {spec['min']:g} {unit}"
    return f"<= {spec['max']:g} {unit}"


def worst(spec, values):
    """The value furthest towards failing, and its place."""
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda item: abs(item[1] - middle))
    if "max" in spec:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: item[1])


def typical(spec, values, unit):
    """tt at band centre (low / high), else the worst tt point; mismatch rows have none."""
    nominal = [(where, value) for where, value in values
               if point(where)[0] == "tt" and not point(where)[3]]
    if not nominal:
        return ""
    # a row run per band with no fpos (the model's) is taken at band centre
    centres = sorted((point(where)[1], value) for where, value in nominal
                     if point(where)[2] == 0 or (point(where)[2] is None and point(where)[1] is not None))
    if centres:
        return " / ".join(number(value, unit) for _, value in centres)
    if len(nominal) == 1:
        return number(nominal[0][1], unit)
    return number(worst(spec, nominal)[1], unit) + " (worst edge)"


def bench_source(folder, bench):
    """Which cells a bench ran extracted and which as schematics, read from one run folder."""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        return None
    extracted, schematic = set(), set()
    cells = runs[0] / "cells.spice"
    if cells.is_file():
        for line in cells.read_text().splitlines():
            found = re.match(r"\* (cs_\w+)(, extracted)?", line)
            if found:
                (extracted if found.group(2) else schematic).add(found.group(1))
    deck = runs[0] / "run.sp"
    if deck.is_file():
        schematic.update(re.findall(r"build/netlist/(cs_\w+)\.spice", deck.read_text()))
    return ", ".join(sorted(extracted)), ", ".join(sorted(schematic))


def names(cells):
    words = cells.split(", ")
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def as_schematics(cells):
    return names(cells) + (" as a schematic" if "," not in cells else " as schematics")


def source_text(extracted, schematic):
    if not extracted and not schematic:
        return "device", "kit devices alone, no cell"
    if not schematic:
        return "extracted", f"{names(extracted)} extracted"
    if not extracted:
        return "schematic", as_schematics(schematic)
    return "mixed", f"{names(extracted)} extracted, with {as_schematics(schematic)}"


def read_report(folder):
    report = json.loads((folder / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return items, values


def status(spec, item, values):
    if spec.get("stretch"):
        if not values:
            return "not measured (stretch)"
        value = worst(spec, values)[1]
        held = spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)
        return "met (stretch)" if held else "not met (stretch)"
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "pending" if values else "pending, no figure"
    return "missed"


def rows(report_dir):
    table = {"macro": [], "blocks": [], "drawn": []}
    sources = {}
    reports = {}
    for config, name in CONFIGS:
        folder = report_dir / name
        if name not in reports:
            if not (folder / "report.json").is_file():
                sys.exit(f"{folder}: no report.json")
            reports[name] = read_report(folder)
        items, values = reports[name]
        specs = tomllib.loads((ROOT / config).read_text()).get("spec", [])
        for spec in specs:
            bench = spec["figure"].split(".")[0]
            group = "drawn" if name != "cadmus_split" else (
                "macro" if bench in MACRO_BENCHES else "blocks")
            found = values.get(spec["name"], [])
            item = items.get(spec["name"])
            if item and found and item["status"] in ("pass", "fail"):
                printed = float(item["text"].split()[0])
                if not math.isclose(printed, worst(spec, found)[1], rel_tol=1e-4, abs_tol=1e-9):
                    sys.exit(f"{name}:{spec['name']}: report {printed} but values.csv gives "
                             f"{worst(spec, found)[1]}")
            key = (name, bench)
            if key not in sources:
                sources[key] = bench_source(folder, bench)
            unit = spec.get("unit", "")
            numbers = [value for _, value in found]
            worst_at = place(worst(spec, found)[0], spec["figure"] in ABOVE) if found else ""
            if len(found) > 1 and len({value for _, value in found}) == 1:
                worst_at = "the same at every point"
            if found and len(found) > 1 and all(point(where)[3] for where, _ in found):
                corners = {point(where)[0] for where, _ in found}
                places = {point(where)[1:3] for where, _ in found}
                each = len(found) // (len(corners) * len(places))
                worst_at += (f" ({len(found)} samples)" if len(corners) * len(places) == 1
                             else f" ({each} samples at each of {len(corners)} corners)"
                             if len(places) == 1
                             else f" ({each} samples at each of {len(corners)} corners"
                                  f" and {len(places)} band points)")
            table[group].append([
                spec["name"], LABELS.get(spec["name"], spec.get("about", "")), limit_text(spec),
                number(min(numbers), unit) if numbers else "",
                typical(spec, found, unit),
                number(max(numbers), unit) if numbers else "",
                worst_at, status(spec, item, found), key])

    # netlist labels once every testbench is known, so the mixed letters match the legend
    for body in table.values():
        for row in body:
            row[-1] = netlist_label(sources, row[-1])
    return table, sources


def mixed_letter(sources, text):
    mixed = sorted({source_text(*cells)[1] for cells in sources.values()
                    if cells and source_text(*cells)[0] == "mixed"})
    return "abcdefgh"[mixed.index(text)]


def netlist_label(sources, key):
    if not sources[key]:
        return ""
    kind, text = source_text(*sources[key])
    return f"mixed ({mixed_letter(sources, text)})" if kind == "mixed" else kind


def list_table(title, body):
    header = ["Row", "Figure", "Limit", "Min", "Typical", "Max", "Worst at", "Status", "Netlist"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             "   :widths: 12 30 10 7 10 7 22 12 6", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return "\n".join(lines)


def legend(sources):
    """The cells behind each Netlist entry, with the testbenches that ran them."""
    benches = {}
    for (config, bench), cells in sources.items():
        if cells:
            where = bench if config == "cadmus_split" else f"{bench} in the {config} configuration"
            benches.setdefault(source_text(*cells), set()).add(where)
    lines = []
    for (kind, text), names_found in sorted(benches.items()):
        if kind == "mixed":
            kind = f"mixed ({mixed_letter(sources, text)})"
        lines.append(f"- {kind}: {text} ({', '.join(sorted(names_found))})")
    return "Netlist column, the cells of each testbench's runs:\n\n" + "\n".join(lines)


def electrical(table, sources):
    return "\n\n".join([list_table("Whole macro", table["macro"]), ISO_EDGES,
                         list_table("Blocks inside the whole-macro configuration", table["blocks"]),
                         list_table("Drawn blocks, each in its own configuration", table["drawn"]),
                         legend(sources)])


def guaranteed(table):
    """The specification's rows that hold at every corner and point they name, as one plain RST table."""
    locked = {spec["name"]: spec for spec in tomllib.loads((ROOT / CONFIGS[0][0]).read_text())["spec"]}
    lines = [".. list-table:: Guaranteed by the sign-off run",
             "   :header-rows: 1", "   :widths: 14 40 12 10 24", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Corners"]
    for row in table["macro"]:
        spec = locked.get(row[0])
        if spec and not spec.get("stretch") and row[7] == "met":
            corners = ", ".join(spec.get("corners", ["tt", "ss_hot", "ss_cold", "ff_hot"]))
            lines += [f"   * - {row[0]}", f"     - {row[1]}", f"     - {row[2]}",
                      f"     - {with_unit(worst_text(row), row)}", f"     - {corners}"]
    return "\n".join(lines)


def worst_text(row):
    return row[5] if row[2].startswith("<=") else row[3]


def with_unit(value, row):
    unit = row[2].split()[-1]
    if not value or unit[0].isdigit():
        return value
    number_text, _, note = value.partition(" (")
    return f"{number_text} {unit} ({note}" if note else f"{value} {unit}"


def readme_table(table):
    """The whole-macro rows as a Markdown table for the README."""
    lines = ["| Row | Figure | Limit | Typical | Worst | Worst at | Status |", "|---|---|---|---|---|---|---|"]
    for row in table["macro"]:
        lines.append(f"| {row[0]} | {row[1]} | {row[2]} | {with_unit(row[4], row)} | "
                     f"{with_unit(worst_text(row), row)} | {row[6]} | {row[7]} |")
    return "\n".join(lines) + "\n\n" + ISO_EDGES


# generated regions: file, start marker, end marker, text maker
REGIONS = [
    ("doc/datasheet.rst", ".. Guaranteed table: generated by doc/plots/datasheet_table.py --write.",
     ".. End of the guaranteed table.", lambda table, sources: guaranteed(table)),
    ("doc/datasheet.rst", ".. Electrical tables: generated by doc/plots/datasheet_table.py --write.",
     ".. End of the generated tables.", electrical),
    ("README.md", "<!-- Results table: generated by doc/plots/datasheet_table.py --write. -->",
     "<!-- End of the results table. -->", lambda table, sources: readme_table(table)),
]


def write_regions(table, sources):
    for name, start, end, maker in REGIONS:
        path = ROOT / name
        text = path.read_text()
        if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
            sys.exit(f"{name}: expected one '{start}' before one '{end}'")
        head, rest = text.split(start)
        _, tail = rest.split(end)
        path.write_text(f"{head}{start}\n\n{maker(table, sources)}\n\n{end}{tail}")


def main():
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] != "--write"):
        sys.exit("usage: datasheet_table.py REPORT_FOLDER [--write] (build/signoff of a whole run)")
    table, sources = rows(Path(sys.argv[1]))
    if len(sys.argv) == 3:
        write_regions(table, sources)
    else:
        print(electrical(table, sources))


if __name__ == "__main__":
    main()
