"""Figures read from a cell's hand-written schematic."""

import re
from dataclasses import dataclass
from pathlib import Path

FET = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Count:
    nfet: int
    pfet: int

    @property
    def total(self):
        return self.nfet + self.pfet


def statements(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split() for line in lines]


def definitions(path):
    """Ports and body of every .subckt of a netlist, by name."""
    found, body, name, ports = {}, None, None, None
    for words in statements(Path(path).read_text(errors="replace")):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise SchematicError(f"{path}: .subckt {words[1]} opens inside {name}")
            name, ports, body = words[1], words[2:], []
        elif keyword == ".ends":
            if body is None:
                raise SchematicError(f"{path}: .ends outside a .subckt")
            found[name] = (ports, body)
            body = None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise SchematicError(f"{path}: .subckt {name} has no .ends")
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
                raise SchematicError(f"{where}: multiplier {value!r}") from None
            if count < 1 or count != float(value):
                raise SchematicError(f"{where}: multiplier {value!r}")
            return count
    return 1


def count_in(name, circuits, path, seen=()):
    if name in seen:
        raise SchematicError(f"{path}: {name} instantiates itself")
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
            raise SchematicError(f"{path}: {words[0]} is a {model}, which is no fet and no subcircuit of this file")
    return Count(nfet, pfet)


def transistors(path, cell):
    """nFETs and pFETs of a cell's schematic, counted through its own subcircuits."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic {path}")
    circuits = subcircuits(path)
    if cell not in circuits:
        raise SchematicError(f"{path} has no .subckt {cell}")
    count = count_in(cell, circuits, path)
    if count.total == 0:
        raise SchematicError(f"{path}: {cell} holds no transistor")
    return count
