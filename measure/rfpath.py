"""RF-path transistors and nodes of the duplex deck, read from the cs_qnet netlist and the top cell."""
from dataclasses import dataclass
from itertools import takewhile
from pathlib import Path

from records import ROOT, MeasureError

QNET = ROOT / "build/netlist/cs_qnet.spice"
TOP = ROOT / "spice/cadmus_split.spice"
DECK = ROOT / "benches/duplex.sp"

NFET = "sky130_fd_pr__nfet_01v8"
SECTION_MODELS = ("ind_q10", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RAILS = ("vss", "vdd")
TERMINALS = ("drain", "gate", "source", "body")


@dataclass
class Switch:
    name: str
    terminals: dict


@dataclass
class RfPath:
    switches: list
    nodes: list

    def columns(self):
        """Every vector the figures read, in a fixed order, without ground."""
        found = []
        for switch in self.switches:
            found += [column for column in switch.terminals.values() if column]
        found += self.nodes
        return list(dict.fromkeys(found))


def statements(path):
    """Lines of a SPICE file with continuations joined, as lower-case words, comments left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    joined = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and joined:
            joined[-1] += [word.lower() for word in words[1:]]
        else:
            joined.append([word.lower() for word in words])
    return joined


def subckt(path, cell):
    """Port names and body statements of one .subckt."""
    body, ports = None, None
    for words in statements(path):
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, body = words[2:], []
        elif words[0] == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(words)
    raise MeasureError(f"{path}: no subcircuit {cell}")


def element(words):
    """Name, nodes and model of an instance or of a plain L or C element."""
    if words[0][0] in "lc":
        return words[0], words[1:3], words[0][0]
    if words[0][0] != "x":
        return words[0], [], None
    plain = list(takewhile(lambda word: "=" not in word, words[1:]))
    if len(plain) < 2:
        return words[0], [], None
    return words[0], plain[:-1], plain[-1]


def instance(path, body, model):
    """Name and connections of the one instance of `model` in a statement list."""
    found = [element(words) for words in body]
    found = [(name, nodes) for name, nodes, kind in found if kind == model]
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one instance of {model}, found {len(found)}")
    return found[0]


def band_switches(body):
    """Every nfet_01v8 of cs_qnet with neither drain nor source on a rail."""
    found = []
    for words in body:
        name, nodes, model = element(words)
        if model == NFET and len(nodes) == 4 and nodes[0] not in RAILS and nodes[2] not in RAILS:
            found.append((name, dict(zip(TERMINALS, nodes))))
    return found


def section_nodes(body):
    """Nodes that a band switch's channel or an inductor or capacitor of cs_qnet touches."""
    nodes = []
    for words in body:
        _, connections, model = element(words)
        if model in SECTION_MODELS or model in ("l", "c"):
            nodes += connections
    for _, terminals in band_switches(body):
        nodes += [terminals["drain"], terminals["source"]]
    return [node for node in dict.fromkeys(nodes) if node not in RAILS]


def rf_path(qnet=QNET, top=TOP, deck=DECK):
    """The four path switches, the band switches of cs_qnet, and the RF-path nodes, as wrdata columns."""
    qnet_ports, qnet_body = subckt(qnet, "cs_qnet")
    top_ports, top_body = subckt(top, "cadmus_split")
    qnet_name, qnet_nets = instance(top, top_body, "cs_qnet")
    deck_body = statements(deck)
    dut_name, dut_nets = instance(deck, deck_body, "cadmus_split")
    if len(qnet_nets) != len(qnet_ports) or len(dut_nets) != len(top_ports):
        raise MeasureError(f"{top}: port count of cs_qnet or cadmus_split does not match its instance")

    def top_column(net):
        if net in top_ports:
            outside = dut_nets[top_ports.index(net)]
            return None if outside in ("0", "gnd") else f"v({outside})"
        return f"v({dut_name}.{net})"

    def qnet_column(node):
        if node in qnet_ports:
            return top_column(qnet_nets[qnet_ports.index(node)])
        return f"v({dut_name}.{qnet_name}.{node})"

    switches = []
    for index in range(4):
        terminals = {"drain": top_column("com"), "gate": top_column(f"g{index}"),
                     "source": top_column(f"b{index}"), "body": top_column("vss")}
        switches.append(Switch(f"path switch {index}", terminals))
    found = band_switches(qnet_body)
    if not found:
        raise MeasureError(f"{qnet}: no band switch")
    for name, terminals in found:
        columns = {terminal: qnet_column(node) for terminal, node in terminals.items()}
        switches.append(Switch(f"{dut_name}.{qnet_name}.{name}", columns))

    nodes = [top_column(net) for net in ["com"] + [f"b{index}" for index in range(4)] + ["ant", "tx", "rx"]]
    nodes += [qnet_column(node) for node in section_nodes(qnet_body)]
    return RfPath(switches, [node for node in dict.fromkeys(nodes) if node])
