"""python -m wisp_rail.benches.dualrail write benches/dualrail.sp | post [--folder DIR]"""

import sys
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..spice.measure import MeasureError, Waveform, charge
from . import command, fourphase
from .fourphase import Device

COMMAND = "python -m wisp_rail.benches.dualrail write benches/dualrail.sp"
WAVEFORM = "dualrail.txt"
SETTLE_NS = 1.0
TAIL_NS = 0.5
RAMP_PS = 100
MAX_STEP_PS = 10
LOADS = 4
KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
BUFFER = "sky130_fd_sc_hd__buf_1"
LOAD = "sky130_fd_sc_hd__inv_1"
PAIRS = (("A0", "A1"), ("B0", "B1"))


@dataclass(frozen=True)
class Part:
    """A kit cell of a reference circuit: its input nets and output net, by the circuit's pin or node names."""

    cell: str
    inputs: tuple
    output: str


# the kit references are dual-rail ANDs, so they are held to dl_and2_x1's codewords
DEVICES = [
    Device("c2_x1", "c2", (("A",), ("B",)), ("Y",), library.CELLS["c2_x1"].set),
    Device("dl_and2_x1", "and2", PAIRS, ("Y0", "Y1"), library.CELLS["dl_and2_x1"].set),
    Device("dl_xor2_x1", "xor2", PAIRS, ("Y0", "Y1"), library.CELLS["dl_xor2_x1"].set),
    Device("kit_and2_or2", "kit", PAIRS, ("Y0", "Y1"), library.CELLS["dl_and2_x1"].set),
    Device("kit_dims_and2", "dims", PAIRS, ("Y0", "Y1"), library.CELLS["dl_and2_x1"].set),
]

# each maj3_1 of the DIMS AND is a C-element: its output X goes back to its C input
KIT_CIRCUITS = {
    "kit_and2_or2": [Part("sky130_fd_sc_hd__or2_1", ("A0", "B0"), "Y0"),
                     Part("sky130_fd_sc_hd__and2_1", ("A1", "B1"), "Y1")],
    "kit_dims_and2": [Part("sky130_fd_sc_hd__maj3_1", ("A1", "B1", "Y1"), "Y1"),
                      Part("sky130_fd_sc_hd__maj3_1", ("A0", "B0", "M00"), "M00"),
                      Part("sky130_fd_sc_hd__maj3_1", ("A0", "B1", "M01"), "M01"),
                      Part("sky130_fd_sc_hd__maj3_1", ("A1", "B0", "M10"), "M10"),
                      Part("sky130_fd_sc_hd__or3_1", ("M00", "M01", "M10"), "Y0")],
}


def chosen(devices):
    return DEVICES if devices is None else list(devices)


def slot(devices=None):
    return max(fourphase.slot_ns(len(one.groups)) for one in chosen(devices)) * 1e-9


def plans(devices=None):
    every = chosen(devices)
    return {one.name: fourphase.sequences(one, SETTLE_NS * 1e-9, slot(every)) for one in every}


def stop(devices=None):
    every = chosen(devices)
    return (SETTLE_NS + TAIL_NS) * 1e-9 + max(len(plan) for plan in plans(every).values()) * slot(every)


def ns(seconds):
    return f"{seconds * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def ramp(plan, pin):
    points = ["0 0"]
    ramp_s = RAMP_PS * 1e-12
    for sequence in plan:
        if pin in sequence.arrivals:
            rise, fall = sequence.ramp(pin)
            points += [f"{ns(rise)} 0", f"{ns(rise + ramp_s)} {{vdd}}", f"{ns(fall)} {{vdd}}", f"{ns(fall + ramp_s)} 0"]
    return [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]


SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


# supplies of one circuit

def own(one):
    """The supply of the circuit itself."""
    return f"vpwr_{one.prefix}"


def drivers(one):
    """The supply of the circuit's input buffers."""
    return f"vbuf_{one.prefix}"


def sources(one):
    return [f"{own(one)} {own(one)} 0 {{vdd}}", f"{drivers(one)} {drivers(one)} 0 {{vdd}}"]


def currents(one):
    return f"i({own(one)})", f"i({drivers(one)})"


def supplies(*nets, supply="vpwr"):
    return " ".join(list(nets) + ["0", "0", supply, supply])


# instances

def inputs(one, plan):
    lines = []
    for pin in one.inputs:
        net = one.net(pin)
        body = ramp(plan, pin)
        lines.append(f"v_{net} {net}_in 0 pwl({body[0]}" + (")" if len(body) == 1 else ""))
        lines += [f"+ {part}" + (")" if index == len(body) - 1 else "") for index, part in enumerate(body[1:], 1)]
        lines.append(f"xbuf_{net} {net}_in {supplies(supply=drivers(one))} {net} {BUFFER}")
    return lines


def kit_circuit(one, parts):
    return [f"x{one.net(part.output)} {supplies(*map(one.net, part.inputs), supply=own(one))} {one.net(part.output)} "
            f"{part.cell}" for part in parts]


def circuit(one):
    if one.name not in library.CELLS:
        return kit_circuit(one, KIT_CIRCUITS[one.name])
    nets = dict(SUPPLY_NETS, VPB=own(one), VPWR=own(one))
    ports = [nets.get(pin) or one.net(pin) for pin in library.CELLS[one.name].ports]
    return [f"x{one.prefix} {' '.join(ports)} {one.name}"]


def loads(one, same_loads=False):
    lines = []
    for output in one.outputs:
        net = one.net(output)
        for index in range(1, LOADS + 1):
            if same_loads and one.name in library.CELLS:
                cell = library.CELLS[one.name]
                ports = [net if pin == one.inputs[0] else "0" if pin in cell.inputs
                         else SUPPLY_NETS.get(pin) or f"{net}_load{index}_{pin.lower()}" for pin in cell.ports]
                lines.append(f"xload_{net}_{index} {' '.join(ports)} {one.name}")
            else:
                lines.append(f"xload_{net}_{index} {net} {supplies()} {net}_load{index} {LOAD}")
    return lines


def instances(one, plan, same_loads=False):
    return [f"* {one.name}"] + sources(one) + inputs(one, plan) + circuit(one) + loads(one, same_loads) + [""]


def vectors(devices=None):
    every = chosen(devices)
    return (["v(vpwr)"] + [f"v({one.net(pin)})" for one in every for pin in one.inputs + one.outputs]
            + [current for one in every for current in currents(one)])


def control(devices=None):
    # klu: about a tenth faster than the default solver on this deck, with the same figures to 0.1 ps and 0.1 fJ
    return [
        ".option method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_PS}p {ns(stop(devices))} 0 {MAX_STEP_PS}p",
        f"wrdata {WAVEFORM} {' '.join(vectors(devices))}",
        f"echo input_ramp_ps = {RAMP_PS}",
        f"echo max_step_ps = {MAX_STEP_PS}",
        ".endc",
        ".end",
    ]


def deck(devices=None, header=None, same_loads=False):
    """The bench over devices; header replaces the lines that a run by hand needs, and same_loads loads each
    output of a library cell with LOADS copies of that cell in place of the kit inverters."""
    every = chosen(devices)
    plan = plans(every)
    load = f"{LOADS} copies of the cell" if same_loads else f"{LOADS} {LOAD} inputs"
    lines = [
        f"dualrail: {', '.join(one.name for one in every)}, every codeword and order",
        f"* written by `{COMMAND}`; change the generator, not this deck",
        f"* input ramps {RAMP_PS} ps from 0 to VPWR into {BUFFER}, {load} on every output, "
        f"time step at most {MAX_STEP_PS} ps",
        "* each circuit and its input buffers have supplies of their own; the loads are on vpwr",
        "",
    ]
    if header is None:
        lines += ["* models, kit cells and our cells for a run by hand; signoff drops these and supplies its own",
                  f'.lib "{MODELS}" tt',
                  f'.include "{KIT}"']
        lines += [f'.include "../cells/{one.name}.spice"' for one in every if one.name in library.CELLS]
        lines += [".param vdd=1.8"]
    else:
        lines += header
    lines += ["", "vpwr vpwr 0 {vdd}", ""]
    for one in every:
        lines += instances(one, plan[one.name], same_loads)
    return "\n".join(lines + control(every)) + "\n"


# figures

def supply(waveform, vdd):
    values = waveform["vpwr"]
    if any(abs(value - vdd) > 0.01 * vdd for value in values):
        raise MeasureError(f"{waveform.source}: VPWR is not at {vdd:g} V throughout; the run is of another corner")


def energies(waveform, one, plan, vdd):
    """Energy per four-phase cycle in fJ, from the circuit's supply alone and with its buffers' added."""
    start, end = plan[0].start, plan[-1].end
    cell, buffers = (charge(waveform, current, start, end) * vdd / len(plan) * 1e15 for current in currents(one))
    return {f"{one.name}_energy_fj": cell, f"{one.name}_energy_drivers_fj": cell + buffers}


def measure(folder, vdd, devices=None):
    """Every figure of the bench over devices, from the waveform in folder."""
    every = chosen(devices)
    waveform = Waveform.read(Path(folder) / WAVEFORM)
    supply(waveform, vdd)
    if waveform.time[-1] < stop(every) * 0.999:
        raise MeasureError(f"{waveform.source}: the run ends at {waveform.time[-1] * 1e9:.4g} ns, before the last sequence")
    found, slews = {}, []
    plan = plans(every)
    for one in every:
        values, more = fourphase.figures(waveform, one, plan[one.name], vdd)
        found.update(values)
        found.update(energies(waveform, one, plan[one.name], vdd))
        slews += more
    found["input_slew_ps"] = fourphase.greatest(slews, "input slew") * 1e12
    return found


def written(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.1f}"


def main(argv=None):
    return command.main("dualrail", deck, measure, written, argv)


if __name__ == "__main__":
    sys.exit(main())
