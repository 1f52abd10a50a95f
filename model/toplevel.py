"""The modulator's own top-level netlist as the fixture of every block bench.

A bench takes the body of spice/slate_bandpass.sp, cuts the few nets that it
drives or measures (the loop held open at the DAC inputs, an ammeter in a
DAC output), and keeps every other element exactly as the modulator has it.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "slate_bandpass.sp"
LEVELS = ("resonator", "quantizer")
TOP_NAME = "slate_bandpass"


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    params: list = field(default_factory=list)

    @property
    def is_instance(self) -> bool:
        return self.name[0].lower() == "x"

    def text(self) -> str:
        parts = [self.name, *self.nets]
        if self.model:
            parts.append(self.model)
        return " ".join(parts + self.params)


def _logical_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _parse(line: str) -> Element:
    tokens = line.split()
    name = tokens[0]
    if name[0].lower() == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        params = [t for t in tokens[1:] if "=" in t]
        if len(plain) < 2:
            raise NetlistError(f"instance without nets: {line}")
        return Element(name, plain[:-1], plain[-1], params)
    # two-terminal element: nets, then its value and parameters
    return Element(name, tokens[1:3], "", tokens[3:])


def subckt_ports(text: str) -> dict:
    """Port lists of every .subckt in a netlist text, by lower-case name."""
    ports = {}
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            ports[tokens[1].lower()] = [t for t in tokens[2:] if "=" not in t]
    return ports


class Netlist:
    """The top-level body: elements in order, with its pins."""

    def __init__(self, text: str, name: str = TOP_NAME):
        lines = _logical_lines(text)
        start = next((i for i, l in enumerate(lines)
                      if l.lower().split()[:2] == [".subckt", name]), None)
        if start is None:
            raise NetlistError(f"no .subckt {name}")
        end = next((i for i in range(start + 1, len(lines))
                    if lines[i].lower().startswith(".ends")), None)
        if end is None:
            raise NetlistError(f".subckt {name} has no .ends")
        self.pins = lines[start].split()[2:]
        self.elements = [_parse(l) for l in lines[start + 1:end]]
        if not self.elements:
            raise NetlistError(f".subckt {name} is empty")

    @classmethod
    def read(cls, path: Path = TOP) -> "Netlist":
        if not path.exists():
            raise NetlistError(f"missing {path}")
        return cls(path.read_text())

    def element(self, name: str) -> Element:
        for e in self.elements:
            if e.name.lower() == name.lower():
                return e
        raise NetlistError(f"no element {name} in the top level")

    def instances_of(self, model: str) -> list:
        found = [e for e in self.elements if e.is_instance and e.model.lower() == model.lower()]
        if not found:
            raise NetlistError(f"no instance of {model} in the top level")
        return found

    def cut(self, name: str, port: str, net: str, ports: dict) -> str:
        """Connect one port of an instance to a new net; returns the net it left."""
        e = self.element(name)
        names = ports.get(e.model.lower())
        if names is None:
            raise NetlistError(f"ports of {e.model} are unknown")
        if len(names) != len(e.nets):
            raise NetlistError(f"{e.name} has {len(e.nets)} nets, {e.model} has {len(names)} ports")
        if port not in names:
            raise NetlistError(f"{e.model} has no port {port}")
        index = names.index(port)
        old = e.nets[index]
        e.nets[index] = net
        return old

    def ammeter(self, name: str, port: str, ports: dict, meter: str) -> str:
        """A 0 V source between one port of an instance and its net; returns the element line."""
        inner = f"{meter}_{port}"
        old = self.cut(name, port, inner, ports)
        return f"v{meter} {old} {inner} dc 0"

    def nets(self) -> set:
        return {n for e in self.elements for n in e.nets}

    def lines(self, ground: str = "vss") -> list:
        """Element lines at the deck's top, with the ground pin on node 0."""
        out = []
        for e in self.elements:
            nets = ["0" if n == ground else n for n in e.nets]
            out.append(Element(e.name, nets, e.model, e.params).text())
        return out


PIN_PATTERN = re.compile(r"^(q|f)([12])_(\d)$")


def code_pins(pins: list) -> dict:
    """Code pins by resonator: {1: {"q": [...], "f": [...]}, 2: ...}."""
    codes = {1: {"q": [], "f": []}, 2: {"q": [], "f": []}}
    for pin in pins:
        m = PIN_PATTERN.match(pin)
        if m:
            codes[int(m.group(2))][m.group(1)].append(pin)
    for which in (1, 2):
        codes[which]["q"].sort(key=lambda p: int(p.rsplit("_", 1)[1]))
        codes[which]["f"].sort(key=lambda p: int(p.rsplit("_", 1)[1]))
    return codes


def ports_of(*paths: Path) -> dict:
    """Port lists of the subcircuits in the given files and in the spice/ levels."""
    ports = {}
    for path in [*paths, *(ROOT / "spice" / f"{name}.sp" for name in LEVELS)]:
        path = Path(path)
        if not path.exists():
            raise NetlistError(f"missing {path}")
        ports.update(subckt_ports(path.read_text()))
    return ports
