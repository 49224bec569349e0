"""python -m wisp_rail.benches.powerdown write benches/powerdown.sp | post [--folder DIR]"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice.measure import MeasureError, Waveform, charge, held, window
from . import command, fourphase
from .dualrail import KIT, MODELS

COMMAND = "python -m wisp_rail.benches.powerdown write benches/powerdown.sp"
WAVEFORM = "powerdown.txt"
CELL = "iso_spc_x1"
KIT_CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
DRIVER = "sky130_fd_sc_hd__inv_1"
RAMP_START_US = 10
RAMP_US = 100
UP_HOLD_US = 10
HOLD_US = 200
AVERAGE_US = 10
MAX_STEP_NS = 100
# share of VPWR by which a supply, ISO or a held input may stray from its level
SUPPLY_SHARE = 0.01


@dataclass(frozen=True)
class Device:
    name: str
    prefix: str
    kit: bool = False

    def net(self, setup, pin):
        return f"{self.prefix}{setup}_{pin}"


DEVICES = [Device(CELL, ""), Device("kit_iso", "kit_", kit=True)]


def ramp_start():
    return RAMP_START_US * 1e-6


def ramp_end():
    return (RAMP_START_US + RAMP_US) * 1e-6


def stop():
    return (RAMP_START_US + RAMP_US + HOLD_US) * 1e-6


def up_window():
    return ramp_start(), ramp_end() + UP_HOLD_US * 1e-6


def average_window():
    return stop() - AVERAGE_US * 1e-6, stop()


def isolator(device, setup, a0, a1, iso, vpwr):
    y0, y1 = device.net(setup, "y0"), device.net(setup, "y1")
    if device.kit:
        return [f"x{device.net(setup, 'iso0')} {a0} {iso} 0 0 {vpwr} {vpwr} {y0} {KIT_CELL}",
                f"x{device.net(setup, 'iso1')} {a1} {iso} 0 0 {vpwr} {vpwr} {y1} {KIT_CELL}"]
    return [f"x{device.net(setup, 'iso')} {a0} {a1} {iso} {y0} {y1} 0 0 {vpwr} {vpwr} {CELL}"]


def drivers(device, setup, domain):
    """A0 driven to a 1 and A1 to a 0 in the input domain."""
    a0, a1 = device.net(setup, "a0"), device.net(setup, "a1")
    return [f"x{device.net(setup, 'drive0')} 0 0 0 {domain} {domain} {a0} {DRIVER}",
            f"x{device.net(setup, 'drive1')} {domain} 0 0 {domain} {domain} {a1} {DRIVER}"]


def us(seconds):
    return f"{seconds * 1e6:g}u"


def setups(device):
    net = device.net
    falling = f"pwl(0 {{vdd}} {us(ramp_start())} {{vdd}} {us(ramp_end())} 0)"
    rising = f"pwl(0 0 {us(ramp_start())} 0 {us(ramp_end())} {{vdd}})"
    lines = [f"* {device.name}, input domain down"]
    lines += [f"v_{net('down', 'vpwr')} {net('down', 'vpwr')} 0 {{vdd}}",
              f"v_{net('down', 'iso')} {net('down', 'iso')} 0 {{vdd}}",
              f"v_{net('down', 'vin')} {net('down', 'vin')} 0 {falling}"]
    lines += drivers(device, "down", net("down", "vin"))
    lines += isolator(device, "down", net("down", "a0"), net("down", "a1"), net("down", "iso"), net("down", "vpwr"))

    lines += ["", f"* {device.name}, VPWR up"]
    lines += [f"v_{net('up', 'vpwr')} {net('up', 'vpwr')} 0 {rising}",
              f"v_{net('up', 'vin')} {net('up', 'vin')} 0 0"]
    lines += drivers(device, "up", net("up", "vin"))
    lines += isolator(device, "up", net("up", "a0"), net("up", "a1"), net("up", "vpwr"), net("up", "vpwr"))

    lines += ["", f"* {device.name}, inputs at half VPWR"]
    lines += [f"v_{net('mid', 'vpwr')} {net('mid', 'vpwr')} 0 {{vdd}}",
              f"v_{net('mid', 'iso')} {net('mid', 'iso')} 0 {{vdd}}",
              f"v_{net('mid', 'a0')} {net('mid', 'a0')} 0 {{vdd/2}}",
              f"v_{net('mid', 'a1')} {net('mid', 'a1')} 0 {{vdd/2}}"]
    lines += isolator(device, "mid", net("mid", "a0"), net("mid", "a1"), net("mid", "iso"), net("mid", "vpwr"))
    return lines + [""]


def vectors(device):
    net = device.net
    names = [net("down", pin) for pin in ("vpwr", "iso", "vin", "a0", "a1", "y0", "y1")]
    names += [net("up", pin) for pin in ("vpwr", "y0", "y1")]
    names += [net("mid", pin) for pin in ("vpwr", "iso", "a0", "a1", "y0", "y1")]
    currents = [f"i(v_{net(setup, 'vpwr')})" for setup in ("down", "up", "mid")]
    return [f"v({name})" for name in names] + currents


def deck():
    lines = [
        f"powerdown: {CELL} beside the kit's lpflow_inputiso0p_1 pair, input domain down, VPWR up, inputs at half VPWR",
        f"* written by `{COMMAND}`; change the generator, not this deck",
        f"* ramps {RAMP_US} us from {RAMP_START_US} us, then {HOLD_US} us held, time step at most {MAX_STEP_NS} ns",
        f"* ISO high, or tied to VPWR as it rises; A0 at 1 and A1 at 0 from {DRIVER} in the input domain; outputs unloaded",
        f"* the kit pair is two {KIT_CELL}, one per rail, SLEEP where ISO is; every set-up has its own sources",
        "",
        "* models, kit cells and our cells for a run by hand; signoff drops these and supplies its own",
        f'.lib "{MODELS}" tt',
        f'.include "{KIT}"',
        f'.include "../cells/{CELL}.spice"',
        ".param vdd=1.8",
        "",
    ]
    for device in DEVICES:
        lines += setups(device)
    lines += [
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_NS}n {us(stop())} 0 {MAX_STEP_NS}n",
        f"wrdata {WAVEFORM} {' '.join(name for device in DEVICES for name in vectors(device))}",
        f"echo ramp_us = {RAMP_US}",
        f"echo max_step_ns = {MAX_STEP_NS}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def greatest(waveform, names, start, end):
    """The highest voltage that any of the vectors reaches inside [start, end]."""
    return fourphase.greatest([max(window(waveform, name, start, end)) for name in names], "output voltage")


def static(waveform, source):
    """Mean current that a source delivers over the last AVERAGE_US of the run, in A."""
    start, end = average_window()
    return charge(waveform, f"i({source})", start, end) / (end - start)


def levels(waveform, device, vdd):
    """Every supply, ISO and held input at its level where the set-ups need it."""
    net, share = device.net, SUPPLY_SHARE * vdd
    begin, end = 0.0, stop()
    held(waveform, net("down", "vpwr"), vdd, begin, end, share)
    held(waveform, net("down", "iso"), vdd, begin, end, share)
    held(waveform, net("down", "vin"), vdd, begin, ramp_start(), share)
    held(waveform, net("down", "vin"), 0.0, ramp_end(), end, share)
    held(waveform, net("up", "vpwr"), 0.0, begin, ramp_start(), share)
    held(waveform, net("up", "vpwr"), vdd, ramp_end(), end, share)
    held(waveform, net("mid", "vpwr"), vdd, begin, end, share)
    held(waveform, net("mid", "iso"), vdd, begin, end, share)
    held(waveform, net("mid", "a0"), vdd / 2, begin, end, share)
    held(waveform, net("mid", "a1"), vdd / 2, begin, end, share)


def figures(waveform, device, vdd):
    net = device.net
    levels(waveform, device, vdd)
    down = greatest(waveform, [net("down", "y0"), net("down", "y1")], 0.0, stop())
    up = greatest(waveform, [net("up", "y0"), net("up", "y1")], *up_window())
    mid = greatest(waveform, [net("mid", "y0"), net("mid", "y1")], 0.0, stop())
    return {
        f"{device.name}_down_out_pct": 100 * down / vdd,
        f"{device.name}_static_na": static(waveform, f"v_{net('down', 'vpwr')}") * 1e9,
        f"{device.name}_up_out_pct": 100 * up / vdd,
        f"{device.name}_mid_static_na": static(waveform, f"v_{net('mid', 'vpwr')}") * 1e9,
        f"{device.name}_mid_out_pct": 100 * mid / vdd,
    }


def measure(folder, vdd):
    """Every figure of the bench, from the waveform in folder."""
    waveform = Waveform.read(Path(folder) / WAVEFORM)
    if waveform.time[-1] < stop() * 0.999:
        raise MeasureError(f"{waveform.source}: the run ends at {waveform.time[-1] * 1e6:.4g} us, "
                           f"before the hold ends at {stop() * 1e6:.4g} us")
    found = {}
    for device in DEVICES:
        found.update(figures(waveform, device, vdd))
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{waveform.source}: {name} is {value}")
    return found


def written(name, value):
    return f"{name} = {value:.2f}" if name.endswith("_pct") else f"{name} = {value:.4f}"


def main(argv=None):
    return command.main("powerdown", deck, measure, written, argv)


if __name__ == "__main__":
    sys.exit(main())
