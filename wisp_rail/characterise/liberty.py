"""Liberty libraries written from the characterisation's figures, with the liberty-parser package."""

from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .. import frame
from ..cells import DRAWN
from ..spice.logic import evaluate
from . import conditions as cond
from .logic import state_when, when

SUPPLY_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)


def number(value):
    return f"{value:.6g}"


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def text(value):
    return EscapedString(value)


def table(name, template, rows, slews=None, loads=None):
    group = Group(name, [template])
    if slews is not None:
        group.attributes.append(Attribute("index_1", [row(slews)]))
    if loads is not None:
        group.attributes.append(Attribute("index_2", [row(loads)]))
    group.attributes.append(Attribute("values", [row(values) for values in rows]))
    return group


def templates(grids):
    groups = []
    for strength, grid in sorted(grids.items()):
        delay = Group("lu_table_template", [f"delay_x{strength}"], [
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [row(grid.slews)]),
            Attribute("index_2", [row(grid.loads)]),
        ])
        energy = Group("power_lut_template", [f"energy_x{strength}"], [
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [row(grid.slews)]),
            Attribute("index_2", [row(grid.loads)]),
        ])
        pin_energy = Group("power_lut_template", [f"pin_energy_x{strength}"], [
            Attribute("variable_1", "input_transition_time"),
            Attribute("index_1", [row(grid.slews)]),
        ])
        groups += [delay, energy, pin_energy]
    return groups


def header(corner, grids, command, simulator):
    lib = Group("library", [corner.library])
    lib.attributes += [
        Attribute("comment", text(f"written by `{command}` from {simulator} runs (gear, {cond.MAX_STEP_PS} ps maximum "
                                  f"step, {cond.FINE_STEP_PS} ps into loads under {cond.FINE_LOAD_PF * 1e3:g} fF, "
                                  f"straight-ramp inputs) on the netlists of signoff extract; "
                                  f"edit the characteriser, not this")),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", text("1ns")),
        Attribute("voltage_unit", text("1V")),
        Attribute("current_unit", text("1mA")),
        Attribute("leakage_power_unit", text("1nW")),
        Attribute("pulling_resistance_unit", text("1kohm")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", "1"),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("default_operating_conditions", text(corner.library)),
        Attribute("input_threshold_pct_rise", "50"),
        Attribute("input_threshold_pct_fall", "50"),
        Attribute("output_threshold_pct_rise", "50"),
        Attribute("output_threshold_pct_fall", "50"),
        Attribute("slew_lower_threshold_pct_rise", number(cond.SLEW_LOW * 100)),
        Attribute("slew_lower_threshold_pct_fall", number(cond.SLEW_LOW * 100)),
        Attribute("slew_upper_threshold_pct_rise", number(cond.SLEW_HIGH * 100)),
        Attribute("slew_upper_threshold_pct_fall", number(cond.SLEW_HIGH * 100)),
        Attribute("slew_derate_from_library", "1"),
        Attribute("default_max_transition", number(max(grid.slews[-1] for grid in grids.values()))),
        Attribute("default_cell_leakage_power", "0"),
        Attribute("default_input_pin_cap", "0"),
        Attribute("default_output_pin_cap", "0"),
        Attribute("default_inout_pin_cap", "0"),
        Attribute("default_fanout_load", "1"),
    ]
    lib.attributes += [Attribute("voltage_map", [name, number(corner.vdd if name in ("VPWR", "VPB") else 0)])
                       for name, _, _ in SUPPLY_PINS]
    lib.groups.append(Group("operating_conditions", [text(corner.library)], [
        Attribute("process", "1"),
        Attribute("voltage", number(corner.vdd)),
        Attribute("temperature", number(corner.temp)),
    ]))
    lib.groups += templates(grids)
    return lib


def state_name(cell, output):
    return "IQ" if len(cell.outputs) == 1 else f"IQ_{output}"


def statetable(cell, machine):
    nodes = [state_name(cell, output) for output in cell.outputs if output in cell.set]
    lines = []
    for vector in product((0, 1), repeat=len(cell.inputs)):
        if not machine.legal(vector):
            continue
        values = dict(zip(cell.inputs, vector))
        inputs = " ".join("H" if value else "L" for value in vector)
        nexts = []
        for output in cell.outputs:
            if output not in cell.set:
                continue
            if evaluate(cell.set[output], values):
                nexts.append("H")
            elif evaluate(cell.reset[output], values):
                nexts.append("L")
            else:
                nexts.append("N")
        lines.append(f"{inputs} : {' '.join('-' for _ in nodes)} : {' '.join(nexts)}")
    group = Group("statetable", [text(" ".join(cell.inputs)), text(" ".join(nodes))],
                  [Attribute("table", text(", ".join(lines)))])
    return group, nodes


def supply_pins():
    groups = []
    for name, kind, bias in SUPPLY_PINS:
        group = Group("pg_pin", [text(name)], [Attribute("voltage_name", text(name)), Attribute("pg_type", text(kind))])
        if bias:
            group.attributes.append(Attribute("related_bias_pin", text(bias)))
        else:
            group.attributes.append(Attribute("physical_connection", text("device_layer")))
        groups.append(group)
    return groups


def cell_group(figures, area):
    cell = figures.cell
    session = figures.session
    machine = session.machine
    strength = cond.drive(cell.name)
    grid = figures.table
    group = Group("cell", [text(cell.name)])
    group.attributes.append(Attribute("area", number(area)))
    if cell.isolation:
        group.attributes.append(Attribute("is_isolation_cell", "true"))
    leakage = list(figures.leakage.items())
    group.attributes.append(Attribute("cell_leakage_power", number(sum(value for _, value in leakage) / len(leakage))))
    for state, value in leakage:
        group.groups.append(Group("leakage_power", [], [Attribute("when", text(state_when(state, machine))),
                                                         Attribute("value", number(value))]))
    group.groups += supply_pins()

    for pin in cell.inputs:
        capacitance = figures.capacitance[pin]
        pin_group = Group("pin", [text(pin)], [
            Attribute("direction", "input"),
            Attribute("related_power_pin", text("VPWR")),
            Attribute("related_ground_pin", text("VGND")),
            Attribute("capacitance", number(max(capacitance.values()))),
            Attribute("rise_capacitance", number(capacitance["rise"])),
            Attribute("fall_capacitance", number(capacitance["fall"])),
            Attribute("max_transition", number(grid.slews[-1])),
        ])
        if cell.isolation:
            role = "isolation_cell_enable_pin" if pin == cell.isolation else "isolation_cell_data_pin"
            pin_group.attributes.append(Attribute(role, "true"))
        for quiet, rises, falls in figures.quiet:
            if quiet.pin != pin:
                continue
            power = Group("internal_power", [], [Attribute("when", text(quiet.when))] if quiet.when else [])
            if None not in rises:
                power.groups.append(table("rise_power", f"pin_energy_x{strength}", [rises], grid.slews))
            if None not in falls:
                power.groups.append(table("fall_power", f"pin_energy_x{strength}", [falls], grid.slews))
            pin_group.groups.append(power)
        group.groups.append(pin_group)

    nodes = []
    if cell.sequential:
        state_table, nodes = statetable(cell, machine)
    for output in cell.outputs:
        pin_group = Group("pin", [text(output)], [
            Attribute("direction", "output"),
            Attribute("related_power_pin", text("VPWR")),
            Attribute("related_ground_pin", text("VGND")),
            Attribute("max_capacitance", number(grid.loads[-1])),
            Attribute("max_transition", number(grid.slews[-1])),
        ])
        if output in cell.set:
            pin_group.attributes.append(Attribute("state_function", text(state_name(cell, output))))
        else:
            pin_group.attributes.append(Attribute("function", text(cell.function[output])))
        timings = {}
        for item in figures.arcs:
            arc = item.arc
            if arc.output != output:
                continue
            condition = when(arc.events, machine)
            timings.setdefault((arc.pin, arc.sense, condition), []).append(item)
        for (pin, sense, condition), items in timings.items():
            timing = Group("timing", [], [Attribute("related_pin", text(pin)), Attribute("timing_sense", sense),
                                          Attribute("timing_type", "combinational")])
            power = Group("internal_power", [], [Attribute("related_pin", text(pin))])
            if condition:
                timing.attributes.append(Attribute("when", text(condition)))
                timing.attributes.append(Attribute("sdf_cond", text(condition)))
                power.attributes.append(Attribute("when", text(condition)))
            for item in sorted(items, key=lambda item: not item.arc.output_rising):
                edge = "rise" if item.arc.output_rising else "fall"
                template = f"delay_x{strength}"
                timing.groups.append(table(f"cell_{edge}", template, item.delay, grid.slews, grid.loads))
                timing.groups.append(table(f"{edge}_transition", template, item.slew, grid.slews, grid.loads))
                power.groups.append(table(f"{edge}_power", f"energy_x{strength}", item.energy, grid.slews, grid.loads))
            pin_group.groups.append(timing)
            pin_group.groups.append(power)
        group.groups.append(pin_group)
    for node in nodes:
        group.groups.append(Group("pin", [text(node)], [Attribute("direction", "internal"),
                                                         Attribute("internal_node", text(node))]))
    if nodes:
        group.groups.append(state_table)
    return group


def area(name):
    return frame.width(DRAWN[name].COLUMNS) * frame.HEIGHT


def write(corner, figures, command, simulator):
    grids = {cond.drive(item.cell.name): item.table for item in figures}
    lib = header(corner, grids, command, simulator)
    for item in sorted(figures, key=lambda item: item.cell.name):
        lib.groups.append(cell_group(item, area(item.cell.name)))
    return f"/* {corner.library}: written by `{command}`; edit the characteriser, not this */\n{lib}\n"


class LibertyError(ValueError):
    pass


def read(path):
    """A Liberty library read with liberty-parser; a missing or unreadable file raises LibertyError."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from error
