"""Devices of a simulated netlist, found by their nets, so benches hold for schematic and extracted cells alike."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

MIXER = "mixer_core"


class NetlistError(RuntimeError):
    pass


def value(text):
    """SPICE number with its scale suffix; trailing unit letters are ignored (10fF, 1.2u)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def is_number(text):
    return bool(NUMBER.match(text.strip().lower()))


@dataclass
class Element:
    name: str
    model: str
    nodes: list
    parameters: dict = field(default_factory=dict)

    @property
    def is_mos(self):
        return "fet" in self.model

    @property
    def is_resistor(self):
        return "res" in self.model or self.name[0] == "r"

    @property
    def is_capacitor(self):
        return self.name[0] == "c"

    @property
    def terminals(self):
        """Drain, gate, source and body of a MOS."""
        if not self.is_mos or len(self.nodes) < 4:
            raise NetlistError(f"{self.name} is not a four-terminal MOS")
        return tuple(self.nodes[:4])

    @property
    def is_dummy(self):
        drain, gate, source, _ = self.terminals
        return drain == gate == source

    @property
    def width(self):
        return value(self.parameters.get("w", "0")) * max(1.0, value(self.parameters.get("m", "1")))

    def path(self, instance):
        """ngspice name of the device inside a kit subcircuit, or of a plain element."""
        if self.name[0] == "x":
            return f"{instance}.{self.name}.m{self.model}" if self.is_mos else f"{instance}.{self.name}"
        return f"{instance}.{self.name}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def inlined(path, depth=0):
    """Text of a netlist with its .include lines replaced by the files they name."""
    if depth > 8:
        raise NetlistError(f"includes nest too deep at {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(" ".join(words[1:]).strip("'\""))
            if not target.is_absolute():
                target = Path(path).parent / target
            if not target.exists():
                raise NetlistError(f"{path} includes {target}, which does not exist")
            lines.append(inlined(target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(path):
    """Elements of each subcircuit by name; a subcircuit listed twice keeps its first copy."""
    cells, current = {}, None
    for line in logical_lines(inlined(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            current = None if name in cells else name
            if current:
                cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xrcm":
            positional = [w.lower() for w in words[1:] if "=" not in w]
            parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if keyword[0] in "cr" and len(positional) == 3 and is_number(positional[2]):
                nodes, model = positional[:2], keyword[0]
                parameters.setdefault("value", positional[2])
            else:
                nodes, model = positional[:-1], positional[-1]
            cells[current].append(Element(keyword, model, nodes, parameters))
    return cells


def check_parsed(path, cell):
    """Fail on a line of the subcircuit that subcircuits() would pass over, such as a diode or a source."""
    inside, strays = False, []
    for line in logical_lines(inlined(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] not in "xrcm" and keyword != ".param":
            strays.append(line)
    if strays:
        raise NetlistError(f"{len(strays)} lines of {cell} are not read, the first: {strays[0][:80]}")


def unique_subcircuits(source, target):
    """Copy of the netlist with each subcircuit once, because a cell shared by two blocks is listed twice."""
    kept, seen, skipping = [], set(), False
    for line in inlined(source).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            skipping = words[1].lower() in seen
            seen.add(words[1].lower())
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False
    Path(target).write_text("\n".join(kept) + "\n")
    return target


# MIXER CORE GROUPS

# Each group by its gate and one net of its channel. Extraction may swap drain and source,
# so a channel net is matched on either side.
GROUP_NETS = {
    "q1": ("lop", "sp"), "q2": ("lon", "sp"), "q3": ("lop", "sn"), "q4": ("lon", "sn"),
    "tcp": ("rfp", "sp"), "tcn": ("rfn", "sn"),
    "injp": ("vbinj", "injp"), "injn": ("vbinj", "injn"),
    "casp": ("vbinjc", "sp"), "casn": ("vbinjc", "sn"),
    "skp": ("vbsink", "degp"), "skn": ("vbsink", "degn"),
}
DEGENERATION = ("degp", "degn")
QUADS = ("q1", "q2", "q3", "q4")


def channel(element):
    drain, _, source, _ = element.terminals
    return drain, source


def across(element, net):
    """The channel terminal opposite the net."""
    drain, source = channel(element)
    if net == drain:
        return source
    if net == source:
        return drain
    raise NetlistError(f"{element.name} has no channel terminal on {net}")


def junction(element, net):
    """ngspice parameter of the junction capacitance on a channel net."""
    drain, source = channel(element)
    if net == drain:
        return "capbd"
    if net == source:
        return "capbs"
    raise NetlistError(f"{element.name} has no channel terminal on {net}")


def mixer_groups(cells):
    """Active devices of the mixer core by their nets, each group as a list of elements (fingers summed by the caller).

    q1..q4, tcp, tcn, injp, injn, casp, casn, skp and skn by gate and a channel net, degp and degn by the
    resistors on those nets. Tied dummies are dropped, and any other device that fits no group fails.
    """
    if MIXER not in cells:
        raise NetlistError(f"{MIXER} is not in the netlist")
    groups = {name: [] for name in list(GROUP_NETS) + list(DEGENERATION)}
    strays = []
    for element in cells[MIXER]:
        if element.is_mos:
            if element.is_dummy:
                continue
            _, gate, _, _ = element.terminals
            found = [name for name, (wanted_gate, net) in GROUP_NETS.items()
                     if gate == wanted_gate and net in channel(element)]
            if len(found) != 1:
                strays.append(element.name)
                continue
            groups[found[0]].append(element)
        elif element.is_resistor and not element.is_capacitor:
            sides = [side for side in DEGENERATION if side in element.nodes[:2]]
            if len(sides) != 1:
                strays.append(element.name)
                continue
            groups[sides[0]].append(element)
    if strays:
        raise NetlistError(f"devices of {MIXER} that fit no group: {', '.join(strays)}")
    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise NetlistError(f"no devices found in {MIXER} for {', '.join(empty)}")
    return groups


def capacitance_on(cells, cell, net):
    """Sum of the capacitors with a terminal on the net (extracted wiring; zero on a schematic)."""
    return sum(value(element.parameters["value"]) for element in cells[cell]
               if element.is_capacitor and net in element.nodes[:2])
