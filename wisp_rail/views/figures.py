"""A cell's figures read back from a Liberty library, and the bench figures that doc/ keeps beside it."""

import math
import re
from dataclasses import dataclass

from ..characterise.liberty import LibertyError, read as read_liberty
from ..library import SUPPLIES

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class FiguresError(ValueError):
    pass


def text(value):
    return str(getattr(value, "value", value))


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{where}: {value!r} is not a number")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise FiguresError(f"{where}: {value} is not above zero")
    return value


@dataclass
class Library:
    path: str
    name: str
    command: str
    corner: str
    voltage: float
    temperature: float
    group: object
    templates: dict

    @property
    def source(self):
        return sources([self])

    def cell(self, name):
        found = [cell for cell in self.group.get_groups("cell") if text(cell.args[0]) == name]
        if len(found) != 1:
            raise FiguresError(f"{self.path} holds {len(found)} cells named {name}")
        return found[0]


def read(path):
    try:
        group = read_liberty(path)
    except LibertyError as error:
        raise FiguresError(str(error)) from error
    if group.group_name != "library" or not group.args:
        raise FiguresError(f"{path} is no Liberty library")

    # scales below assume ns, pF, V and nW, so energy in pJ
    for key, unit in UNITS.items():
        if text(group[key]).lower() != unit.lower():
            raise FiguresError(f"{path}: {key} is {group[key]}, not {unit}")
    load_unit = [attribute.value for attribute in group.attributes if attribute.name == "capacitive_load_unit"]
    if len(load_unit) != 1 or [str(item).lower() for item in load_unit[0]] != ["1", "pf"]:
        raise FiguresError(f"{path}: capacitive_load_unit is not 1 pF")

    name = text(group.args[0])
    command = re.search(r"`([^`]+)`", text(group["comment"] or ""))
    if not command:
        raise FiguresError(f"{path}: the comment names no command")
    corner = re.fullmatch(r".+?__([a-z]+)_.*", name)
    if not corner:
        raise FiguresError(f"{path}: no corner in the library name {name}")
    templates = {text(template.args[0]): template for kind in ("lu_table_template", "power_lut_template")
                 for template in group.get_groups(kind)}
    return Library(str(path), name, command.group(1), corner.group(1),
                   number(group["nom_voltage"], f"{path} nom_voltage"),
                   number(group["nom_temperature"], f"{path} nom_temperature"), group, templates)


@dataclass
class Grid:
    slews: list
    loads: list
    values: list

    def at(self, slew, load=0):
        return self.values[slew][load]


def index(table, template, key, where):
    source = table if table[key] is not None else template
    try:
        values = [float(value) for value in source.get_array(key)[0]]
    except Exception as error:
        raise FiguresError(f"{where}: {key}: {error}") from error
    for value in values:
        number(value, f"{where} {key}")
    return values


def grid(table, library, where):
    if not table.args or text(table.args[0]) not in library.templates:
        raise FiguresError(f"{where}: no template {table.args}")
    template = library.templates[text(table.args[0])]
    variables = [text(template[f"variable_{axis}"]) for axis in (1, 2) if template[f"variable_{axis}"] is not None]
    axes = [index(table, template, f"index_{axis}", where) for axis in range(1, len(variables) + 1)]
    try:
        values = [[float(value) for value in row] for row in table.get_array("values")]
    except Exception as error:
        raise FiguresError(f"{where}: values: {error}") from error
    for row in values:
        for value in row:
            number(value, f"{where} values")

    # rows over input slew and columns over load, whatever the template's order
    if len(variables) == 1 and variables[0] in SLEW_VARIABLES:
        slews, loads = axes[0], [None]
        values = [[value] for row in values for value in row]
    elif len(variables) == 2 and variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        slews, loads = axes
    elif len(variables) == 2 and variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        slews, loads = axes[1], axes[0]
        values = [list(column) for column in zip(*values)] if values else values
    else:
        raise FiguresError(f"{where}: table over {', '.join(variables) or 'nothing'}")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise FiguresError(f"{where}: {len(values)} rows of values for {len(slews)} slews and {len(loads)} loads")
    return Grid(slews, loads, values)


def one_table(group, key, library, where):
    tables = group.get_groups(key)
    if len(tables) > 1:
        raise FiguresError(f"{where}: {len(tables)} {key} tables")
    return grid(tables[0], library, f"{where} {key}") if tables else None


@dataclass
class Arc:
    pin: str
    edge: str
    when: str
    output: str
    output_edge: str
    delay: Grid
    transition: Grid


@dataclass
class Energy:
    pin: str
    when: str
    rise: Grid
    fall: Grid


def input_edge(sense, output_edge, where):
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return {"rise": "fall", "fall": "rise"}[output_edge]
    if sense == "non_unate":
        return "either"
    raise FiguresError(f"{where}: timing_sense {sense!r}")


def arcs(pin, library, where):
    found = []
    for timing in pin.get_groups("timing"):
        related = text(timing["related_pin"] or "")
        if not related:
            raise FiguresError(f"{where}: a timing group without related_pin")
        place = f"{where} from {related}"
        edges = 0
        for edge in ("rise", "fall"):
            delay = one_table(timing, f"cell_{edge}", library, place)
            transition = one_table(timing, f"{edge}_transition", library, place)
            if (delay is None) != (transition is None):
                raise FiguresError(f"{place}: cell_{edge} and {edge}_transition come apart")
            if delay is None:
                continue
            for row in transition.values:
                for value in row:
                    positive(value, f"{place} {edge}_transition")
            edges += 1
            sense = input_edge(text(timing["timing_sense"]), edge, place)
            found.append(Arc(related, sense, text(timing["when"] or ""), text(pin.args[0]), edge, delay, transition))
        if not edges:
            raise FiguresError(f"{place}: a timing group without delay tables")
    if not found:
        raise FiguresError(f"{where}: no timing")
    return found


def energies(pin, library, where):
    found = []
    for power in pin.get_groups("internal_power"):
        related = text(power["related_pin"] or pin.args[0])
        place = f"{where} internal_power from {related}"
        rise = one_table(power, "rise_power", library, place)
        fall = one_table(power, "fall_power", library, place)
        if rise is None and fall is None:
            raise FiguresError(f"{place}: no energy table")
        found.append(Energy(related, text(power["when"] or ""), rise, fall))
    if not found:
        raise FiguresError(f"{where}: no internal_power")
    return found


@dataclass
class Figures:
    library: Library
    area: float
    leakage: list
    pins: dict
    capacitance: dict
    arcs: list
    output_energy: list
    input_energy: list


def collect(cell, library):
    where = f"{library.path} {cell.name}"
    group = library.cell(cell.name)
    area = positive(group["area"], f"{where} area")

    leakage = []
    for power in group.get_groups("leakage_power"):
        when = text(power["when"] or "")
        if not when:
            raise FiguresError(f"{where}: a leakage_power without when")
        leakage.append((when, positive(power["value"], f"{where} leakage when {when}")))
    if not leakage:
        raise FiguresError(f"{where}: no leakage_power")

    pins = {text(pin.args[0]): pin for pin in group.get_groups("pin")}
    pins.update({text(pin.args[0]): pin for pin in group.get_groups("pg_pin")})
    for name in cell.inputs + cell.outputs + SUPPLIES:
        if name not in pins:
            raise FiguresError(f"{where}: no pin {name}")

    capacitance, input_energy = {}, []
    for name in cell.inputs:
        if text(pins[name]["direction"]) != "input":
            raise FiguresError(f"{where}: {name} is not an input")
        capacitance[name] = positive(pins[name]["capacitance"], f"{where} {name} capacitance")
        input_energy += energies(pins[name], library, f"{where} {name}")
    timing, output_energy = [], []
    for name in cell.outputs:
        if text(pins[name]["direction"]) != "output":
            raise FiguresError(f"{where}: {name} is not an output")
        timing += arcs(pins[name], library, f"{where} {name}")
        output_energy += [(name, energy) for energy in energies(pins[name], library, f"{where} {name}")]
    return Figures(library, area, leakage, pins, capacitance, timing, output_energy, input_energy)


def origin(libraries):
    paths = " and ".join(f"``{library.path}``" for library in libraries)
    commands = " and ".join(sorted({f"``{library.command}``" for library in libraries}))
    return f"{paths}, written by {commands}"


def sources(libraries):
    return f"From {origin(libraries)}."


BENCH_HEADER = ["cell", "corner", "figure", "value", "unit", "netlist"]
POWER_FIGURES = {
    "down_out": "Largest output while the input domain ramps to 0 V",
    "up_out": "Largest output while VPWR ramps up from 0 V",
    "static": "Static current from VPWR, input domain at 0 V",
    "mid_static": "Static current from VPWR, data inputs at half VPWR (floating)",
    "mid_out": "Largest output, data inputs at half VPWR",
}
HOLD_FIGURES = {
    "droop": "Held output, distance from its rail at the end",
    "worst": "Held output, largest distance from its rail during the hold",
    "node": "Internal node, distance from its rail at the end",
}
