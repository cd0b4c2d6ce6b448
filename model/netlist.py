"""Flat netlist of a SPICE deck, down to the kit's devices."""

import re
from dataclasses import dataclass, field

# kit devices and their terminals, kept whole as leaves of the flat netlist
KIT_DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
GROUND = {"0", "gnd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """A deck that the model can't read."""


@dataclass
class Element:
    name: str                       # flat name, such as xdut.xopen.xcore.x12
    kind: str                       # r c l v i, or the kit device's name
    nodes: tuple
    value: float = 0.0
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    lines: list


def number(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text.lower())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    in_control = False
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if stripped.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not stripped.startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the deck")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Top-level lines and subcircuit definitions of a deck (includes already inlined)."""
    top, subcircuits, current = [], {}, None
    for line in logical_lines(text):
        words = line.replace("=", " = ").split()
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if word == "=" or ports and ports[-1] == "=":
                    break
                ports.append(word)
            if "=" in words:
                ports = ports[:-1]
            current = Subcircuit(words[1], tuple(ports), [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif words[0].startswith("."):
            continue
        elif current is not None:
            current.lines.append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"subckt {current.name} has no .ends")
    return top, subcircuits


def split_instance(line):
    """Name, nodes, subcircuit and parameters of an x line."""
    text = re.sub(r"\s*=\s*", "=", line)
    words = text.split()
    positional = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if len(positional) < 3:
        raise NetlistError(f"instance line too short: {line}")
    return positional[0], positional[1:-1], positional[-1], params


def flatten(text, top_name=""):
    """Every element of a deck, subcircuits expanded down to the kit's devices."""
    top, subcircuits = parse(text)
    elements = []

    def node_name(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return prefix + node

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest deeper than 20 levels")
        for line in lines:
            kind = line[0]
            if kind == "x":
                name, nodes, subckt, params = split_instance(line)
                nodes = tuple(node_name(node, prefix, mapping) for node in nodes)
                if subckt in KIT_DEVICES:
                    if len(nodes) != len(KIT_DEVICES[subckt]):
                        raise NetlistError(f"{prefix}{name}: {subckt} takes {len(KIT_DEVICES[subckt])} nodes")
                    elements.append(Element(prefix + name, subckt, nodes, params=params))
                elif subckt in subcircuits:
                    definition = subcircuits[subckt]
                    if params:
                        raise NetlistError(f"{prefix}{name}: parameters on subckt {subckt} are not modelled")
                    if len(nodes) != len(definition.ports):
                        raise NetlistError(f"{prefix}{name}: {subckt} takes {len(definition.ports)} nodes")
                    expand(definition.lines, prefix + name + ".", dict(zip(definition.ports, nodes)),
                           depth + 1)
                else:
                    raise NetlistError(f"{prefix}{name}: subckt {subckt} is not defined")
            elif kind in "rcl":
                words = line.split()
                if len(words) < 4:
                    raise NetlistError(f"element line too short: {line}")
                value = words[3].split("=")[-1]
                nodes = tuple(node_name(node, prefix, mapping) for node in words[1:3])
                elements.append(Element(prefix + words[0], kind, nodes, number(value)))
            elif kind in "vi":
                words = line.split()
                nodes = tuple(node_name(node, prefix, mapping) for node in words[1:3])
                elements.append(Element(prefix + words[0], kind, nodes))
            else:
                raise NetlistError(f"element kind '{kind}' is not modelled: {line}")

    expand(top, top_name, {}, 0)
    return elements


def schematic_name(unit, schematic_devices, prefix):
    """The schematic device that a drawn unit of an extracted cell belongs to.

    A drawn unit shares its model and its nets with the schematic device (the
    first two terminals may be swapped), and the layout labels an inner net by
    the schematic's path with '_' for '.', so xota.tail becomes xota_tail.
    Returns None for a dummy, whose nets no schematic device has.
    """
    nodes = tuple(node[len(prefix):] if node.startswith(prefix) else node for node in unit.nodes)
    swapped = (nodes[1], nodes[0]) + nodes[2:]
    for device in schematic_devices:
        if device.kind == unit.kind:
            drawn = tuple(node.replace(".", "_") for node in device.nodes)
            if drawn in (nodes, swapped) or (device.kind in MOS and drawn in (nodes, mos_swapped(nodes))):
                return device.name
    return None


def mos_swapped(nodes):
    d, g, s, b = nodes
    return (s, g, d, b)


def orient(elements, voltage):
    """MOS devices turned so that the source is the terminal nearer the bulk's rail.

    An extracted unit's drain and source follow the drawing, so a unit can be
    written with its source on the drain net. Its power series in vgs and vds
    would then hold large cross terms that cancel, so the two are swapped,
    with their junction areas and perimeters.
    """
    swaps = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    oriented = []
    for element in elements:
        if element.kind in MOS:
            d, g, s, b = element.nodes
            high = voltage(d) > voltage(s)
            if high == element.kind.endswith("pmos"):
                params = {swaps.get(key, key): value for key, value in element.params.items()}
                element = Element(element.name, element.kind, (s, g, d, b), element.value, params)
        oriented.append(element)
    return oriented
