#!/usr/bin/env python3
"""Series resistance of each cs_swbank path that the capacitance-only extraction leaves out."""
import os
import re
import sys
from pathlib import Path

# The solves are small; a shared machine's many BLAS threads turn a second's work into a minute.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout/cs_swbank.tcl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# Magic tech file: extract section (typical corner) for sheet and cut resistance, GDS output
# section for the cut arrays that a contact area becomes
TECH = KIT / "libs.tech/magic/sky130A.tech"
# Magic device generators: the contact rules and the metal that sky130::mcon_draw adds
GENERATORS = KIT / "libs.tech/magic/sky130A.tcl"
# nfet_01v8 model: source and drain sheet resistance and the default nrd and nrs
MODELS = KIT / "libs.tech/combined/continuous/models_fet.spice"
# xschem symbol: the schematic's nrd and nrs
SYMBOL = KIT / "libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym"

# layout layer: tech file resist type, or contact type and GDS cut layer
SHEETS = {"ndiff": "*ndiff", "li": "allli", "m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4"}
CUTS = {"licon": ("ndc", "CONT"), "mcon": ("mcon", "MCON"), "via1": ("m2c", "VIA1"),
        "via2": ("m3c", "VIA2"), "via3": ("via3", "VIA3")}
TERMS = ["licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4"]


class LayoutError(Exception):
    pass


def find(pattern, text, where):
    match = re.search(pattern, text, re.S)
    if not match:
        raise LayoutError(f"{where}: no match for {pattern!r}")
    return match.groups()


# kit figures

def tech_figures(text):
    """Sheet resistance (ohm/sq), cut resistance (ohm) and cut rule (um) of each layer."""
    extract = text[re.search(r"^extract\s*$", text, re.M).start():]
    block = find(r"\n\s*variants \(\),\(orig\),\(si\)\s*\n(.*?)\n\s*variants", extract, TECH)[0]
    resist, contact = {}, {}
    for kind, types, value in re.findall(r"^\s*(resist|contact)\s+(\S+)\s+(\d+)", block, re.M):
        target = resist if kind == "resist" else contact
        for name in types.split("/")[0].strip("()").split(","):
            target[name] = int(value) / 1000.0

    gds = find(r"\nstyle gdsii\b(.*?)\nstyle ", text, TECH)[0]
    if not re.search(r"scalefactor\s+\d+\s+nanometers", gds):
        raise LayoutError(f"{TECH}: cut rules are not in nanometres")
    rules, layer = {}, None
    for line in gds.splitlines():
        words = line.split()
        if words[:1] == ["layer"]:
            layer = words[1]
        elif words[:1] in (["squares"], ["squares-grid"]) and layer not in rules:
            rules[layer] = tuple(int(word) / 1000.0 for word in words[1:4])

    sheets = {layer: resist[name] for layer, name in SHEETS.items()}
    cuts = {layer: (contact[name], rules[cif]) for layer, (name, cif) in CUTS.items()}
    return sheets, cuts


def generator_figures(text):
    ruleset = {name: float(value) for name, value in re.findall(r"dict set ruleset\s+(\w+)\s+([\d.]+)", text)}
    grow = find(r"proc sky130::mcon_draw .*?\(\$dir == \"vert\"\)\} \{\s*box grow e ([\d.]+)um\s*"
                r"box grow w [\d.]+um\s*box grow n ([\d.]+)um", text, GENERATORS)
    return ruleset, tuple(float(value) for value in grow)


def formula(text, **names):
    if not re.fullmatch(r"[\d.eE+\-*/() a-zA-Z_]+", text):
        raise LayoutError(f"unexpected formula {text!r}")
    return float(eval(text, {"__builtins__": {}}, names))


def model_figures(models, symbol):
    """The model's source and drain sheet resistance, its default nrd, and the symbol's nrd."""
    body = find(r"\.subckt\s+sky130_fd_pr__nfet_01v8\s+d g s b(.*?)\.ends", models, MODELS)[0]
    sheet = find(r"swx_nrds\s*=\s*\{([^}]*)\}", body, MODELS)[0]
    default = find(r"\bnrd\s*=\s*\{([^}]*)\}", body, MODELS)[0]
    drawn = find(r"nrd=\\*\"'([^']*)'", symbol, SYMBOL)[0]
    return sheet, default, drawn


# layout script

def tcl_expression(text, values, ruleset):
    def value(match):
        if match.group(1) not in values:
            raise LayoutError(f"{LAYOUT}: ${match.group(1)} is not a number set above its use")
        return repr(values[match.group(1)])

    text = re.sub(r"\[dict get \$sky130::ruleset (\w+)\]", lambda m: repr(ruleset[m.group(1)]), text)
    return formula(re.sub(r"\$(\w+)", value, text))


def tcl_values(text, ruleset):
    """Numbers and number lists of the script's top-level set lines, in order."""
    text = text.replace("\\\n", " ")
    values, order = {}, {}
    groups, row0, row1 = find(r"for \{set group 0\} \{\$group < (.*?)\} \{incr group\} \{\s*"
                              r"lappend order\(0\) ([\d ]+?)\s*\n\s*lappend order\(1\) ([\d ]+?)\s*\n", text, LAYOUT)
    for line in text.splitlines():
        match = re.match(r"set (\w+) (.+)$", line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if re.fullmatch(r"-?[\d.]+", value):
            values[name] = float(value) if "." in value else int(value)
        elif re.fullmatch(r"\{[\d. ]*\}", value):
            values[name] = [int(word) for word in value.strip("{}").split()]
        elif match := re.fullmatch(r"\[expr \{(.*)\}\]", value):
            values[name] = tcl_expression(match.group(1), values, ruleset)
        elif match := re.fullmatch(r"\[grid \[expr \{(.*)\}\]\]", value):
            values[name] = round(tcl_expression(match.group(1), values, ruleset) * 200.0) / 200.0
        elif re.fullmatch(r"\[llength \$order\(0\)\]", value):
            count = int(tcl_expression(groups.replace("/", "//"), values, ruleset))
            order[0] = [int(word) for word in row0.split()] * count
            order[1] = [int(word) for word in row1.split()] * count
            values[name] = len(order[0])
    return values, order


def layout_plan(text, ruleset, grow):
    values, order = tcl_values(text, ruleset)
    plan = dict(values)
    plan["order"] = order

    cell_fingers, viasrc, viadrn = find(r"gencell_makecell sky130::sky130_fd_pr__nfet_01v8\s*\\?\s*"
                                        r"w \$finger_width l \$length nf (\d+).*?viasrc (\d+) viadrn (\d+)",
                                        text, LAYOUT)
    if int(cell_fingers) != 2:
        raise LayoutError("the current split assumes two-finger cells: B in the middle, COM at both ends")
    if 2 * len(order[0]) * int(cell_fingers) != 4 * plan["fingers"]:
        raise LayoutError("the two rows do not hold four switches of the schematic's finger count")
    plan["via_cover"] = min(int(viasrc), int(viadrn)) / 100.0

    plan["m1_half"], = find(r"rect m1 \[expr \{\$xs - ([\d.]+)\}\] \$start \[expr \{\$xs \+ [\d.]+\}\] \$edge",
                            text, LAYOUT)
    plan["via1_half"], plan["via1_inset"] = find(r"rect via1 \[expr \{\$xs - ([\d.]+)\}\] "
                                                 r"\[expr \{\$start \+ \$dir \* ([\d.]+)\}\]", text, LAYOUT)
    plan["m2_narrow_half"], = find(r"rect m2 \[expr \{\$xs - ([\d.]+)\}\] \$start \[expr \{\$xs \+ [\d.]+\}\] "
                                   r"\$wide", text, LAYOUT)
    plan["m2_wide_half"], = find(r"rect m2 \[expr \{\$xs - ([\d.]+)\}\] \$wide \[expr \{\$xs \+ [\d.]+\}\] 0",
                                 text, LAYOUT)
    plan["com_via2_half"], plan["com_via2_inset"] = find(
        r"rect via2 \[expr \{\$xs - ([\d.]+)\}\] \[expr \{\$dir \* \(\$com_width / 2.0 - ([\d.]+)\)\}\]",
        text, LAYOUT)
    plan["b_m2_inset"], = find(r"rect m2 \[expr \{\$xs - [\d.]+\}\] \$wide [^\n]*\(\$far - ([\d.]+)\)", text, LAYOUT)
    plan["b_via2_half"], plan["b_via2_inset"] = find(
        r"rect via2 \[expr \{\$xs - ([\d.]+)\}\] \[expr \{\$yc \+ \$dir \* \(\$near \+ ([\d.]+)\)\}\]", text, LAYOUT)
    find(r"set wide \[expr \{\$yc \+ \$dir \* \$track_edge\}\]", text, LAYOUT)
    find(r"set start \[expr \{\$edge - \$dir \* \$via_run\}\]", text, LAYOUT)
    find(r"proc bus_slot \{row k\} \{\s*if \{\$row == 0\} \{return \$k\}\s*return \[expr \{3 - \$k\}\]",
         text, LAYOUT)
    find(r"set near \[expr \{\$bus_first \+ \[bus_slot \$row \$k\] \* \(\$bus_width \+ \$bus_space\)\}\]",
         text, LAYOUT)
    plan["com_layer"], = find(r"rect (m\d) -\$ring_x \[expr \{-\$com_width / 2.0\}\]", text, LAYOUT)
    plan["bus_layer"], = find(r"rect (m\d) \$strip_left \[lindex \$bus_y\(\$row,\$k\) 0\]", text, LAYOUT)
    plan["strap_layer"], = find(r"rect (m\d) \$x0 -\$strap_top \$x1 \$strap_top", text, LAYOUT)
    plan["strap_via"], plan["strap_via_inset"] = find(r"rect (via\d) \[expr \{\$x0 \+ ([\d.]+)\}\]", text, LAYOUT)
    find(r"set xc \[expr \{\$strip_left \+ \(\$i \+ 0\.5\) \* \(\$strip_right - \$strip_left\) / 8\.0\}\]",
         text, LAYOUT)
    plan["com_port"], = find(r"port_label COM \w+ -\$ring_x \[expr \{-\$com_width / 2\.0\}\] "
                             r"\[expr \{-\$ring_x \+ ([\d.]+)\}\]", text, LAYOUT)
    port_row, plan["b_port"] = find(r"lassign \$bus_y\((\d),\$k\) ya yb\s*port_label B\$k \w+ \$strip_left \$ya "
                                    r"\[expr \{\$strip_left \+ ([\d.]+)\}\]", text, LAYOUT)
    if port_row != "0":
        raise LayoutError("the B ports are expected on the upper row's buses")
    for key, value in list(plan.items()):
        if isinstance(value, str) and re.fullmatch(r"[\d.]+", value):
            plan[key] = float(value)

    plan["contact_length"] = plan["finger_width"] - 2 * ruleset["diff_surround"]
    plan["mcon_length"] = max(plan["contact_length"] * plan["via_cover"], ruleset["via_size"])
    plan["li_width"] = ruleset["contact_size"]
    plan["li_over"] = ruleset["metal_surround"]
    plan["m1_cell_width"] = ruleset["via_size"] + 2 * grow[0]
    plan["m1_cell_over"] = grow[1]
    plan["mcon_width"] = ruleset["via_size"]
    return plan


# resistor network

def cut_positions(low, high, rule):
    """Centres of the cuts that a contact area from low to high becomes along one side."""
    border, size, space = rule
    count = int((high - low - 2 * border + space) / (size + space) + 1e-6)
    span = count * size + (count - 1) * space
    return [low + (high - low - span) / 2 + size / 2 + index * (size + space) for index in range(count)]


def cuts_across(width, rule):
    return len(cut_positions(0.0, width, rule))


class Network:
    def __init__(self, sheets, cuts):
        self.sheets, self.cuts = sheets, cuts
        self.index, self.edges, self.sources, self.lines = {}, [], {}, {}

    def node(self, key):
        return self.index.setdefault(key, len(self.index))

    def resistor(self, a, b, ohm, term):
        self.edges.append((self.node(a), self.node(b), ohm, term))

    def line(self, key, layer, pieces):
        """A strip of one layer along one axis: pieces are (start, end, width) in um."""
        entry = self.lines.setdefault(key, {"layer": layer, "pieces": [], "points": set()})
        entry["pieces"] += [(min(a, b), max(a, b), width) for a, b, width in pieces]

    def point(self, key, position):
        position = round(position, 4)
        self.lines[key]["points"].add(position)
        return key + (position,)

    def cut(self, layer, lower, upper, count=1):
        self.resistor(lower, upper, self.cuts[layer][0] / count, layer)

    def inject(self, key, current):
        self.sources[self.node(key)] = self.sources.get(self.node(key), 0.0) + current

    def build_lines(self):
        for key, entry in self.lines.items():
            pieces, sheet = entry["pieces"], self.sheets[entry["layer"]]
            bounds = {round(value, 4) for piece in pieces for value in piece[:2]}
            points = sorted(entry["points"])
            inner = sorted(points + [value for value in bounds if points[0] < value < points[-1]])
            for a, b in zip(inner, inner[1:]):
                if b - a < 1e-9:
                    continue
                widths = [width for low, high, width in pieces if low - 1e-6 <= (a + b) / 2 <= high + 1e-6]
                if not widths:
                    raise LayoutError(f"{key}: no {entry['layer']} between {a} and {b} um")
                self.resistor(key + (a,), key + (b,), sheet * (b - a) / max(widths), entry["layer"])

    def solve(self, port):
        """Power in each term for 1 A drawn out at the port, which is also the resistance seen there."""
        self.build_lines()
        size = len(self.index)
        reference = self.index[port]
        conductance = np.zeros((size, size))
        for a, b, ohm, _ in self.edges:
            g = 1.0 / ohm
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        current = np.zeros(size)
        for node, value in self.sources.items():
            current[node] = value
        keep = [index for index in range(size) if index != reference]
        voltage = np.zeros(size)
        voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
        terms = dict.fromkeys(TERMS, 0.0)
        for a, b, ohm, term in self.edges:
            terms[term] += (voltage[a] - voltage[b]) ** 2 / ohm
        total = float(current @ voltage)
        if abs(sum(terms.values()) - total) > 1e-9 * max(total, 1.0):
            raise LayoutError("the network's power does not balance")
        return terms


# one conducting strip: licon, li and mcon along the finger, first metal to the via run

def strip(network, plan, row, x, dir_, current):
    """Adds one conducting strip and returns its via1 cuts: first-metal point, position, cuts across."""
    yc = (1 if row == 0 else -1) * plan["row_y"]
    half = plan["half_width"]
    local = lambda u: yc + dir_ * u
    licon_rule = network.cuts["licon"][1]
    mcon_rule = network.cuts["mcon"][1]
    via1_rule = network.cuts["via1"][1]

    li = ("li", x, row)
    m1 = ("m1", x, row)
    reach = plan["contact_length"] / 2 + plan["li_over"]
    network.line(li, "li", [(local(-reach), local(reach), plan["li_width"])])
    cell_reach = plan["mcon_length"] / 2 + plan["m1_cell_over"]
    network.line(m1, "m1", [(local(-cell_reach), local(cell_reach), plan["m1_cell_width"]),
                            (local(half - plan["via_run"]), local(half), 2 * plan["m1_half"])])

    contacts = cut_positions(-plan["contact_length"] / 2, plan["contact_length"] / 2, licon_rule)
    across = cuts_across(plan["li_width"], licon_rule)
    for u in contacts:
        diffusion = ("diffusion", x, row, round(u, 4))
        network.inject(diffusion, current / len(contacts))
        network.cut("licon", diffusion, network.point(li, local(u)), across)

    across = cuts_across(plan["mcon_width"], mcon_rule)
    for u in cut_positions(-plan["mcon_length"] / 2, plan["mcon_length"] / 2, mcon_rule):
        network.cut("mcon", network.point(li, local(u)), network.point(m1, local(u)), across)

    low = half - plan["via_run"] + plan["via1_inset"]
    high = half - plan["via1_inset"]
    across = cuts_across(2 * plan["via1_half"], via1_rule)
    return [(network.point(m1, local(u)), local(u), across) for u in cut_positions(low, high, via1_rule)]


def com_side(plan, sheets, cuts, path, middle=False):
    """Path's COM strips: second metal inward over the COM bus, via2 columns, the bus to its port."""
    narrow, wide = 2 * plan["m2_narrow_half"], 2 * plan["m2_wide_half"]
    via2_rule = cuts["via2"][1]
    reach = plan["com_width"] / 2 - plan["com_via2_inset"]
    bend = plan["row_y"] - plan["track_edge"]
    start = plan["row_y"] - plan["half_width"] + plan["via_run"]
    columns = {}
    for row in (0, 1):
        for pair, switch in enumerate(plan["order"][row]):
            if switch == path:
                for j in (2 * pair, 2 * pair + 2):
                    columns.setdefault(round(plan["strip_left"] + j * plan["pitch"], 4), []).append(row)

    # Both rows paint their via2 half at every COM strip, so each column is one array across the bus.
    # Every column reaches the bus at one point, so it is solved on its own.
    terms = dict.fromkeys(TERMS, 0.0)
    bus = Network(sheets, cuts)
    key = ("bus", "com")
    bus.line(key, plan["com_layer"], [(-plan["ring_x"], plan["ring_x"], plan["com_width"])])
    for x, rows in columns.items():
        network = Network(sheets, cuts)
        column = ("m2", x)
        for row in rows:
            sign = 1 if row == 0 else -1
            network.line(column, "m2", [(sign * start, sign * bend, narrow), (sign * bend, -sign * bend, wide)])
            for m1_point, y, across in strip(network, plan, row, x, -sign, 1.0 / plan["fingers"]):
                network.cut("via1", m1_point, network.point(column, y), across)
        across = cuts_across(2 * plan["com_via2_half"], via2_rule)
        for y in cut_positions(-reach, reach, via2_rule):
            network.cut("via2", network.point(column, y), ("top", x), across)
        add(terms, network.solve(("top", x)))
        bus.inject(bus.point(key, x), len(rows) / plan["fingers"])

    # the network joins the bus at its port label unless asked for the middle
    port = 0.0 if middle else -plan["ring_x"] + plan["com_port"] / 2
    add(terms, bus.solve(bus.point(key, port)))
    return terms


def b_side(plan, sheets, cuts, path, middle=False):
    """Path's B strips: second metal outward to its bus in each row, the straps, the upper bus to its port."""
    narrow, wide = 2 * plan["m2_narrow_half"], 2 * plan["m2_wide_half"]
    via2_rule = cuts["via2"][1]
    pitch = plan["bus_width"] + plan["bus_space"]
    near = {row: plan["bus_first"] + (path if row == 0 else 3 - path) * pitch for row in (0, 1)}
    terms = dict.fromkeys(TERMS, 0.0)
    bus = Network(sheets, cuts)
    keys = {row: ("bus", "b", row) for row in (0, 1)}
    for row in (0, 1):
        sign = 1 if row == 0 else -1
        yc = sign * plan["row_y"]
        far = near[row] + plan["bus_width"]
        bus.line(keys[row], plan["bus_layer"], [(plan["strip_left"], plan["strip_right"], plan["bus_width"])])
        for pair, switch in enumerate(plan["order"][row]):
            if switch != path:
                continue
            x = round(plan["strip_left"] + (2 * pair + 1) * plan["pitch"], 4)
            network = Network(sheets, cuts)
            riser = ("m2", x, row)
            network.line(riser, "m2", [(yc + sign * (plan["half_width"] - plan["via_run"]),
                                        yc + sign * plan["track_edge"], narrow),
                                       (yc + sign * plan["track_edge"], yc + sign * (far - plan["b_m2_inset"]), wide)])
            for m1_point, y, across in strip(network, plan, row, x, sign, 2.0 / plan["fingers"]):
                network.cut("via1", m1_point, network.point(riser, y), across)
            across = cuts_across(2 * plan["b_via2_half"], via2_rule)
            for u in cut_positions(near[row] + plan["b_via2_inset"], far - plan["b_via2_inset"], via2_rule):
                network.cut("via2", network.point(riser, yc + sign * u), ("top", x), across)
            add(terms, network.solve(("top", x)))
            bus.inject(bus.point(keys[row], x), 2.0 / plan["fingers"])

    # straps from the lower bus to the upper one, a via array at each end
    via = plan["strap_via"]
    rule = cuts[via][1]
    inset = plan["strap_via_inset"]
    count = cuts_across(plan["strap_width"] - 2 * inset, rule) * cuts_across(plan["bus_width"] - 2 * inset, rule)
    centre = {row: (1 if row == 0 else -1) * (plan["row_y"] + near[row] + plan["bus_width"] / 2) for row in (0, 1)}
    slots = len(plan["strap_order"])
    for index, switch in enumerate(plan["strap_order"]):
        if switch != path:
            continue
        x = round(plan["strip_left"] + (index + 0.5) * (plan["strip_right"] - plan["strip_left"]) / slots, 4)
        strap = ("strap", x)
        bus.line(strap, plan["strap_layer"], [(centre[1], centre[0], plan["strap_width"])])
        for row in (0, 1):
            bus.resistor(bus.point(keys[row], x), bus.point(strap, centre[row]), cuts[via][0] / count, via)

    # port label at the left end of the upper bus
    port = 0.0 if middle else plan["strip_left"] + plan["b_port"] / 2
    add(terms, bus.solve(bus.point(keys[0], port)))
    return terms


def add(total, terms):
    for term, value in terms.items():
        total[term] += value


# source and drain

def diffusion(plan, sheets, model):
    """Per side of one path: the layout's diffusion, the schematic's term and what the extraction carries."""
    sheet, default, drawn = model
    width = plan["fingers"] * plan["finger_width"]
    squares = formula(drawn, W=width)
    layout = sheets["ndiff"] * squares
    schematic = formula(sheet, nf=plan["fingers"], w=width) * squares
    # The extracted netlist has one device a finger (w = finger_width) with no nrd or nrs, so the
    # model's default nrd and nrs are already simulated and come off the layout's figure.
    finger = plan["finger_width"]
    extracted = formula(sheet, nf=1, w=finger) * formula(default, w=finger) / plan["fingers"]
    return layout, schematic, extracted


def main():
    try:
        for path in (LAYOUT, TECH, GENERATORS, MODELS, SYMBOL):
            if not path.is_file():
                raise LayoutError(f"{path}: missing")
        sheets, cuts = tech_figures(TECH.read_text())
        ruleset, grow = generator_figures(GENERATORS.read_text())
        model = model_figures(MODELS.read_text(), SYMBOL.read_text())
        plan = layout_plan(LAYOUT.read_text(), ruleset, grow)
        layout, schematic, extracted = diffusion(plan, sheets, model)
        sides, middle = {}, {}
        for path in range(4):
            for side, build in (("COM", com_side), ("B", b_side)):
                sides[side, path] = build(plan, sheets, cuts, path)
                middle[side, path] = build(plan, sheets, cuts, path, middle=True)
    except (LayoutError, KeyError, OSError, ValueError) as error:
        print(f"cs_swbank_rw: {error}", file=sys.stderr)
        sys.exit(1)

    print("Kit figures")
    print("  sheet, ohm/sq: " + ", ".join(f"{layer} {value:g}" for layer, value in sheets.items()))
    print("  cut, ohm: " + ", ".join(f"{layer} {value:g}" for layer, (value, _) in cuts.items()))
    print(f"  source and drain: model rsh {model[0]}, default nrd {model[1]}, symbol nrd {model[2]}")
    print()
    left_out = {}
    for side in ("COM", "B"):
        rows = [("diffusion (symbol squares)", [layout] * 4)]
        rows += [(term, [sides[side, path][term] for path in range(4)]) for term in TERMS
                 if any(sides[side, path][term] for path in range(4))]
        rows += [("in the extracted devices", [-extracted] * 4)]
        left_out[side] = [sum(values[path] for _, values in rows) for path in range(4)]
        moved = [left_out[side][path] + sum(middle[side, path].values()) - sum(sides[side, path].values())
                 for path in range(4)]
        rows += [("left out", left_out[side]), ("left out, port at the bus middle", moved)]
        print(f"{side} side, ohm".ljust(36) + "".join(f"{'path ' + str(path):>9}" for path in range(4)))
        for label, values in rows:
            print(f"  {label:<34}" + "".join(f"{value:9.4f}" for value in values))
        print()

    held = 2 * layout + sides["COM", 0]["licon"] + sides["B", 0]["licon"]
    print(f"Diffusion and licon of one path: {held:.3f} ohm from the tech file, {2 * schematic:.3f} ohm as the "
          f"schematic's nrd and nrs, {2 * extracted:.3f} ohm already in the extracted devices")
    print()

    # one COM resistor serves the whole bank, and each path's own COM difference goes to its B resistor
    com = float(np.mean(left_out["COM"]))
    print("Top cell resistors, ohm")
    print(f"  rw_com {com:.3f}")
    for path in range(4):
        print(f"  rw_b{path} {left_out['B'][path] + left_out['COM'][path] - com:.3f}")


if __name__ == "__main__":
    main()
