"""python -m wisp_rail.benches.dualrail write benches/dualrail.sp | post [--folder DIR]"""

import sys
from pathlib import Path

from .. import library
from ..characterise.measure import MeasureError, Waveform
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


# the kit pair is the usual single-rail dual-rail AND, so it is held to dl_and2_x1's codewords
DEVICES = [
    Device("c2_x1", "c2", (("A",), ("B",)), ("Y",), library.CELLS["c2_x1"].set),
    Device("dl_and2_x1", "and2", PAIRS, ("Y0", "Y1"), library.CELLS["dl_and2_x1"].set),
    Device("dl_xor2_x1", "xor2", PAIRS, ("Y0", "Y1"), library.CELLS["dl_xor2_x1"].set),
    Device("kit_and2_or2", "kit", PAIRS, ("Y0", "Y1"), library.CELLS["dl_and2_x1"].set),
]

# kit cells of the pair: cell, its input pins from ours, its output
KIT_PAIR = [("sky130_fd_sc_hd__or2_1", ("A0", "B0"), "Y0"), ("sky130_fd_sc_hd__and2_1", ("A1", "B1"), "Y1")]


def slot():
    return max(fourphase.slot_ns(len(one.groups)) for one in DEVICES) * 1e-9


def plans():
    return {one.name: fourphase.sequences(one, SETTLE_NS * 1e-9, slot()) for one in DEVICES}


def stop():
    return (SETTLE_NS + TAIL_NS) * 1e-9 + max(len(plan) for plan in plans().values()) * slot()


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


def supplies(*nets):
    return " ".join(nets) + " 0 0 vpwr vpwr"


def instances(one, plan):
    lines = [f"* {one.name}"]
    for pin in one.inputs:
        net = one.net(pin)
        body = ramp(plan, pin)
        lines.append(f"v_{net} {net}_in 0 pwl({body[0]}" + (")" if len(body) == 1 else ""))
        lines += [f"+ {part}" + (")" if index == len(body) - 1 else "") for index, part in enumerate(body[1:], 1)]
        lines.append(f"xbuf_{net} {net}_in 0 0 vpwr vpwr {net} {BUFFER}")
    if one.name in library.CELLS:
        ports = [SUPPLY_NETS.get(pin) or one.net(pin) for pin in library.CELLS[one.name].ports]
        lines.append(f"x{one.prefix} {' '.join(ports)} {one.name}")
    else:
        for cell, pins, output in KIT_PAIR:
            lines.append(f"x{one.net(output)} {supplies(*(one.net(pin) for pin in pins))} {one.net(output)} {cell}")
    for output in one.outputs:
        for index in range(1, LOADS + 1):
            net = one.net(output)
            lines.append(f"xload_{net}_{index} {net} 0 0 vpwr vpwr {net}_load{index} {LOAD}")
    return lines + [""]


def deck():
    every = plans()
    vectors = ["v(vpwr)"] + [f"v({one.net(pin)})" for one in DEVICES for pin in one.inputs + one.outputs]
    lines = [
        "dualrail: c2_x1, dl_and2_x1 and dl_xor2_x1 beside the kit's and2_1 plus or2_1, every codeword and order",
        f"* written by `{COMMAND}`; change the generator, not this deck",
        f"* input ramps {RAMP_PS} ps from 0 to VPWR into {BUFFER}, {LOADS} {LOAD} inputs on every output, "
        f"time step at most {MAX_STEP_PS} ps",
        "",
        "* models, kit cells and our cells for a run by hand; signoff drops these and supplies its own",
        f'.lib "{MODELS}" tt',
        f'.include "{KIT}"',
    ]
    lines += [f'.include "../cells/{one.name}.spice"' for one in DEVICES if one.name in library.CELLS]
    lines += [".param vdd=1.8", "", "vpwr vpwr 0 {vdd}", ""]
    for one in DEVICES:
        lines += instances(one, every[one.name])
    lines += [
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_PS}p {ns(stop())} 0 {MAX_STEP_PS}p",
        f"wrdata {WAVEFORM} {' '.join(vectors)}",
        f"echo input_ramp_ps = {RAMP_PS}",
        f"echo max_step_ps = {MAX_STEP_PS}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply(waveform, vdd):
    values = waveform["vpwr"]
    if any(abs(value - vdd) > 0.01 * vdd for value in values):
        raise MeasureError(f"{waveform.source}: VPWR is not at {vdd:g} V throughout; the run is of another corner")


def measure(folder, vdd):
    """Every figure of the bench, from the waveform in folder."""
    waveform = Waveform.read(Path(folder) / WAVEFORM)
    supply(waveform, vdd)
    if waveform.time[-1] < stop() * 0.999:
        raise MeasureError(f"{waveform.source}: the run ends at {waveform.time[-1] * 1e9:.4g} ns, before the last sequence")
    found, slews = {}, []
    for one in DEVICES:
        values, more = fourphase.figures(waveform, one, plans()[one.name], vdd)
        found.update(values)
        slews += more
    found["input_slew_ps"] = fourphase.greatest(slews, "input slew") * 1e12
    return found


def written(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.1f}"


def main(argv=None):
    return command.main("dualrail", deck, measure, written, argv)


if __name__ == "__main__":
    sys.exit(main())
