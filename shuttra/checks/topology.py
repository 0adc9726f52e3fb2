import operator
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from shuttra import primitives
from shuttra.checks import Result

NAME = "topology"

# A bare SPICE value, as on a parasitic R or C: a number with an optional scale or unit
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Circuit:
    ports: list
    devices: list  # (kind, gate, bulk, frozenset of drain and source), fingers merged
    port_nets: dict  # net -> the sorted tuple of ports on it
    instances: int
    dummies: int


# READING

def read(path, cell, models):
    """The circuit of `.subckt cell` in the SPICE file at path, device and resistor models
    mapped to kinds by models; parasitic R join their nets, C are dropped."""
    path = Path(path)
    kinds = {model.lower(): kind for model, kind in models.items()}
    ports, body = subcircuit(path, cell, statements(path))

    found, resistors = [], []
    for number, words in body:
        where = f"{path}: line {number}"
        name = words[0]
        letter = name[0].upper()
        if letter == "X":
            found.append(mos(where, words, models, kinds))
        elif letter in "RC":
            if len(words) != 4 or not VALUE.fullmatch(words[3]):
                part = "resistor" if letter == "R" else "capacitor"
                raise NetlistError(f"{where}: {name} is no parasitic {part} (two nodes and a bare value): "
                                   f"{' '.join(words[1:])}")
            if letter == "R":
                resistors.append(words[1:3])
        else:
            raise NetlistError(f"{where}: {name} is a {letter} element; a cell holds only kit devices "
                               f"and parasitic R and C")

    net = joined(resistors, ports)
    port_nets = {net(port): tuple(sorted(other for other in ports if net(other) == net(port)))
                 for port in ports}

    # merge fingers, drop shorted dummies
    merged, dummies = {}, 0
    for kind, drain, gate, source, bulk in found:
        drain, gate, source, bulk = map(net, (drain, gate, source, bulk))
        if drain == source:
            dummies += 1
            continue
        merged[(kind, gate, bulk, frozenset((drain, source)))] = None
    return Circuit(ports, list(merged), port_nets, len(found), dummies)


def statements(path):
    """(line number, words) of each SPICE statement, continuation lines joined, comments dropped."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist file") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    except OSError as error:
        raise NetlistError(f"{path}: cannot open ({error.strerror})") from None

    found = []
    for number, line in enumerate(text.splitlines(), 1):
        # w = 1u as w=1u
        line = re.sub(r"\s*=\s*", "=", line.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"{path}: line {number}: continuation line with no statement before it")
            found[-1][1].extend(line[1:].split())
        else:
            found.append((number, line.split()))
    return found


def subcircuit(path, cell, lines):
    """The ports of `.subckt cell` and the statements inside it; nothing else may stand in the file."""
    ports, body, opened = None, [], None
    for number, words in lines:
        where = f"{path}: line {number}"
        keyword = words[0].lower()
        if opened:
            if keyword == ".ends":
                if len(words) > 1 and words[1] != cell:
                    raise NetlistError(f"{where}: {' '.join(words)} closes .subckt {cell}")
                opened = None
            elif keyword.startswith("."):
                raise NetlistError(f"{where}: {words[0]} inside .subckt {cell}")
            else:
                body.append((number, words))
        elif keyword == ".subckt":
            name = words[1] if len(words) > 1 else "without a name"
            if name != cell:
                raise NetlistError(f"{where}: .subckt {name} where only .subckt {cell} belongs")
            if ports is not None:
                raise NetlistError(f"{where}: a second .subckt {cell}")
            ports, opened = words[2:], number
        elif keyword != ".end":
            raise NetlistError(f"{where}: {words[0]} outside .subckt {cell}")

    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if opened:
        raise NetlistError(f"{path}: line {opened}: .subckt {cell} has no .ends")
    return ports, body


def mos(where, words, models, kinds):
    """(kind, drain, gate, source, bulk) of an X line. A resistor has its ends as drain and
    source, its body as bulk and no gate."""
    name, rest = words[0], words[1:]
    nodes = [word for word in rest if "=" not in word]

    # nodes and model before any parameter
    if rest[:len(nodes)] != nodes:
        raise NetlistError(f"{where}: {name} has a node or model after its parameters")
    kind = kinds.get(nodes[-1].lower()) if nodes else None
    if len(nodes) < (4 if kind == RESISTOR else 5):
        raise NetlistError(f"{where}: {name} has {' '.join(nodes) or 'nothing'} where a MOS instance "
                           f"has four nodes and a model")
    *nodes, model = nodes
    if kind is None:
        known = ", ".join(models) or "none"
        raise NetlistError(f"{where}: {name} has model {model}, which is no device of the kit ({known})")
    if kind == RESISTOR:
        if len(nodes) != 3:
            raise NetlistError(f"{where}: {name} has {len(nodes)} nodes; a resistor has three "
                               f"(two ends and its body)")
        return (kind, nodes[0], None, nodes[1], nodes[2])
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {name} has {len(nodes)} nodes; a MOS instance has four "
                           f"(drain, gate, source, bulk)")
    return (kind, *nodes)


def joined(resistors, ports):
    """Net names with parasitic resistors shorted: each net is named after its first port,
    else after the first of its names in sorted order."""
    wires = nx.Graph(resistors)
    names = {}
    for part in nx.connected_components(wires):
        on = [port for port in ports if port in part]
        name = on[0] if on else min(part)
        names.update(dict.fromkeys(part, name))
    return lambda net: names.get(net, net)


# COMPARING

def compare(first, second):
    """None when the two circuits are equal as graphs, else why not."""
    reasons = []
    if first.ports != second.ports:
        reasons.append(f"ports differ: {listed(first.ports)} against {listed(second.ports)}")
    if kinds(first) != kinds(second):
        reasons.append(f"devices differ after merging: {described(first)} against {described(second)}")
    if reasons:
        return "; ".join(reasons)

    graphs = graph(first), graph(second)
    if nx.is_isomorphic(*graphs, node_match=operator.eq, edge_match=operator.eq):
        return None
    wired = wiring(graphs[0]), wiring(graphs[1])
    ports = ["=".join(on) for on in sorted(wired[0].keys() | wired[1].keys())
             if wired[0].get(on) != wired[1].get(on)]
    nets = [sum("net" in attributes for _, attributes in network.nodes(data=True)) for network in graphs]
    where = f" at {', '.join(ports)}" if ports else ""
    counts = f" ({nets[0]} nets against {nets[1]})" if nets[0] != nets[1] else ""
    return f"same devices, different wiring{where}{counts}"


def graph(circuit):
    """Devices and nets as nodes, each edge labelled with the terminals landing on its net."""
    network = nx.Graph()
    for net, ports in circuit.port_nets.items():
        network.add_node(("net", net), net=ports)
    for number, (kind, gate, bulk, pair) in enumerate(circuit.devices):
        device = ("device", number)
        network.add_node(device, device=kind)
        landing = {}
        for terminal, net in [("g", gate), ("b", bulk), *(("sd", net) for net in pair)]:
            if net is None:
                continue
            landing.setdefault(net, []).append(terminal)
        for net, terminals in landing.items():
            if ("net", net) not in network:
                network.add_node(("net", net), net=())
            network.add_edge(device, ("net", net), terminals=tuple(sorted(terminals)))
    return network


def wiring(network):
    """For each port net, the devices and terminals on it, as a hashable count."""
    found = {}
    for node, attributes in network.nodes(data=True):
        if attributes.get("net"):
            landing = Counter((network.nodes[device]["device"], network.edges[node, device]["terminals"])
                              for device in network[node])
            found[attributes["net"]] = frozenset(landing.items())
    return found


def kinds(circuit):
    return Counter(kind for kind, *_ in circuit.devices)


# RESULT

def judge(view, first, second):
    """The topology result of one cell on two kits, each given as (kit name, the cell's name
    on that kit, netlist path, models). The result carries the first kit's cell name."""
    cell = first[1]
    item = f"{view} {first[0]}/{second[0]}"
    circuits, problems = [], []
    for kit, name, path, models in (first, second):
        try:
            circuits.append(read(path, name, models))
        except NetlistError as error:
            problems.append(f"cannot read the {kit} netlist {error}")
    if problems:
        return Result(False, NAME, cell, item, "; ".join(problems))

    reason = compare(*circuits)
    if reason:
        return Result(False, NAME, cell, item, reason)
    origins = [f"{kit} ({counted(circuit.instances, 'instance')}, "
               f"{counted(circuit.dummies, 'dummy', 'dummies')})"
               for (kit, *_), circuit in zip((first, second), circuits)]
    circuit = circuits[0]
    return Result(True, NAME, cell, item,
                  f"{described(circuit)} and {counted(len(circuit.ports), 'port')} after merging fingers "
                  f"and dropping dummies, equal on {origins[0]} and {origins[1]}")


def described(circuit):
    found = kinds(circuit)
    if not found:
        return "no devices"
    each = " and ".join(f"{count} {kind}" for kind, count in sorted(found.items()))
    return f"{each} {'device' if len(circuit.devices) == 1 else 'devices'}"


def counted(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


def listed(ports):
    return " ".join(ports) or "none"


# KITS

# Folder under build/KIT of each compared view
VIEWS = {"schematic": "spice", "extracted": "extracted"}

# Kind of the kits' poly resistors, which have no gate
RESISTOR = "resistor"

# Cells drawn as schematics alone, with no layout to extract yet
SCHEMATIC_CELLS = ["comparator"]


def models(kit):
    found = {device["model"]: kind for kind, device in kit.tech.devices.items()}
    found[kit.tech.resistor["model"]] = RESISTOR
    return found


def check(kit, build, others):
    """Results of every cell of `kit` against its twin on each of `others`, in every view."""
    results = []
    for other in others:
        cells = list(kit.primitives) + [cell for cell in other.primitives if cell not in kit.primitives]
        for cell in cells + SCHEMATIC_CELLS:
            views = {"schematic": VIEWS["schematic"]} if cell in SCHEMATIC_CELLS else VIEWS
            for view, folder in views.items():
                first, second = (side(each, cell, Path(build) / each.name / folder) for each in (kit, other))
                results.append(judge(view, first, second))
    return results


def side(kit, cell, folder):
    """(kit name, cell name, netlist path, models) of `cell` on `kit`. A primitive goes by its
    built name. A schematic cell, or a primitive the kit lacks, goes by its bare name."""
    name = primitives.built_name(kit, cell) if cell in kit.primitives else cell
    return kit.name, name, folder / f"{name}.spice", models(kit)
