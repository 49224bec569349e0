"""Subcircuits of a SPICE netlist: their ports and statements, transistor counts and kit FETs."""

import re
from dataclasses import dataclass
from pathlib import Path

FET = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Count:
    nfet: int
    pfet: int

    @property
    def total(self):
        return self.nfet + self.pfet


def statements(text, where):
    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}: a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split() for line in lines]


def definitions(path):
    """Ports and body of every .subckt of a netlist, by name."""
    found, body, name, ports = {}, None, None, None
    for words in statements(Path(path).read_text(errors="replace"), path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {name}")
            name, ports, body = words[1], words[2:], []
        elif keyword == ".ends":
            if body is None:
                raise NetlistError(f"{path}: .ends outside a .subckt")
            found[name] = (ports, body)
            body = None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    return found


def subcircuits(path):
    return {name: body for name, (_, body) in definitions(path).items()}


def multiplier(words, where):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in ("m", "mult"):
            try:
                count = int(float(value))
            except ValueError:
                raise NetlistError(f"{where}: multiplier {value!r}") from None
            if count < 1 or count != float(value):
                raise NetlistError(f"{where}: multiplier {value!r}")
            return count
    return 1


def count_in(name, circuits, path, seen=()):
    if name in seen:
        raise NetlistError(f"{path}: {name} instantiates itself")
    nfet = pfet = 0
    for words in circuits[name]:
        element = words[0][0].lower()
        if element not in "xm":
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        times = multiplier(words, f"{path}: {words[0]}")
        fet = FET.fullmatch(model)
        if fet:
            if fet.group(1).lower() == "n":
                nfet += times
            else:
                pfet += times
        elif element == "x" and model in circuits:
            inner = count_in(model, circuits, path, seen + (name,))
            nfet += times * inner.nfet
            pfet += times * inner.pfet
        else:
            # a block that is neither a fet nor drawn in this file would be left out of the count
            raise NetlistError(f"{path}: {words[0]} is a {model}, which is no fet and no subcircuit of this file")
    return Count(nfet, pfet)


def transistors(path, cell):
    """nFETs and pFETs of a cell's schematic, counted through its own subcircuits."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no schematic {path}")
    circuits = subcircuits(path)
    if cell not in circuits:
        raise NetlistError(f"{path} has no .subckt {cell}")
    count = count_in(cell, circuits, path)
    if count.total == 0:
        raise NetlistError(f"{path}: {cell} holds no transistor")
    return count


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    body: list

    @classmethod
    def read(cls, path, cell):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{cell}: no netlist {path}")
        found = definitions(path)
        if cell not in found:
            raise NetlistError(f"{path}: no .subckt {cell}")
        ports, body = found[cell]
        return cls(path, cell, ports, body)

    def fets(self):
        """(n or p, statement, drain, gate, source) of every kit FET in the body."""
        for words in self.body:
            if words[0][0].lower() not in "xm":
                continue
            plain = [word for word in words[1:] if "=" not in word]
            match = FET.fullmatch(plain[-1]) if plain else None
            if match and len(plain) == 5:
                drain, gate, source = (name.lower() for name in plain[:3])
                yield match.group(1).lower(), words, drain, gate, source

    def nets(self):
        names = {port.lower() for port in self.ports}
        for _, _, drain, gate, source in self.fets():
            names |= {drain, gate, source}
        return names

    def inverter(self, rail):
        """The node that drives a rail's output inverter, and that inverter's statements."""
        devices, gates = [], set()
        for kind, words, drain, gate, source in self.fets():
            supply = "vgnd" if kind == "n" else "vpwr"
            if {drain, source} == {rail.lower(), supply}:
                devices.append((kind, words))
                gates.add(gate)
        if {kind for kind, _ in devices} != {"n", "p"}:
            raise NetlistError(f"{self.path}: no inverter of an nFET to VGND and a pFET to VPWR drives {rail}")
        if len(gates) != 1:
            raise NetlistError(f"{self.path}: the inverter that drives {rail} has its gates on {', '.join(sorted(gates))}")
        node = gates.pop()
        if node in {port.lower() for port in self.ports}:
            raise NetlistError(f"{self.path}: {rail} is driven from the port {node}, which holds no state")
        return node, [words for _, words in devices]


def parse_netlists(template, overrides, names):
    paths = {name: template.format(cell=name) for name in names}
    for item in overrides:
        name, equals, path = item.partition("=")
        if not equals or not path:
            raise NetlistError(f"--netlist {item!r}: give CELL=PATH")
        if name not in paths:
            raise NetlistError(f"--netlist {item!r}: {name} is not studied")
        paths[name] = path
    return paths
