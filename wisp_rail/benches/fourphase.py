"""Four-phase sequences through dual-rail cells, and what their outputs did in each."""

import math
from dataclasses import dataclass
from itertools import permutations, product

from ..spice.logic import evaluate
from ..spice.measure import MeasureError

# shares of VPWR
LEAVE = 0.1
FULL = 0.9
HALF = 0.5

# slot timing in ns: every input of a group arrives GAP_NS after the one before it
LEAD_NS = 0.5
GAP_NS = 1.0
WAIT_NS = 2.5
END_NS = 2.0


@dataclass(frozen=True)
class Device:
    """What a bench drives and watches: input groups (one pair each), outputs and the set function of each output."""

    name: str
    prefix: str
    groups: tuple
    outputs: tuple
    set: dict

    @property
    def inputs(self):
        return tuple(pin for group in self.groups for pin in group)

    @property
    def pairs(self):
        """Output rails NAME0 and NAME1, which must never both be high."""
        return [(output, output[:-1] + "1") for output in self.outputs
                if output.endswith("0") and output[:-1] + "1" in self.outputs]

    def net(self, pin):
        return f"{self.prefix}_{pin.lower()}"


@dataclass(frozen=True)
class Sequence:
    start: float
    arrivals: tuple
    returns: tuple
    rail: str
    times: tuple

    @property
    def turn(self):
        """Start of the first return ramp, which ends the arrival phase."""
        return self.start + self.times[len(self.arrivals)]

    @property
    def end(self):
        return self.start + slot_ns(len(self.arrivals)) * 1e-9

    def ramp(self, pin):
        """Start of the pin's rising and falling ramps, in s."""
        rise = self.times[self.arrivals.index(pin)]
        fall = self.times[len(self.arrivals) + self.returns.index(pin)]
        return self.start + rise, self.start + fall

    def label(self):
        return f"{' '.join(self.arrivals)} arriving in that order, {' '.join(self.returns)} returning"


def slot_ns(groups):
    return LEAD_NS + 2 * (groups - 1) * GAP_NS + WAIT_NS + END_NS


def offsets_ns(groups):
    arrive = [LEAD_NS + index * GAP_NS for index in range(groups)]
    turn = arrive[-1] + WAIT_NS
    return arrive + [turn + index * GAP_NS for index in range(groups)]


def sequences(device, first, slot):
    """Every codeword, every order of arrival and every order of return, one slot each from first (s)."""
    count = len(device.groups)
    times = tuple(value * 1e-9 for value in offsets_ns(count))
    found = []
    for codeword in product(*device.groups):
        values = {pin: int(pin in codeword) for pin in device.inputs}
        rails = [output for output in device.outputs if evaluate(device.set[output], values)]
        if len(rails) != 1:
            raise MeasureError(f"{device.name}: the codeword {' '.join(codeword)} sets {len(rails)} outputs")
        for arrivals in permutations(codeword):
            for returns in permutations(codeword):
                start = first + len(found) * slot
                found.append(Sequence(start, arrivals, returns, rails[0], times))
    return found


def crossing(waveform, name, level, rising, start, end):
    """First crossing of level in the given sense between start and end; None if there is none."""
    try:
        return waveform.crossing(name, level, rising, after=start, before=end)
    except MeasureError:
        return None


def needed(waveform, name, level, rising, start, end, what):
    moment = crossing(waveform, name, level, rising, start, end)
    if moment is None:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{waveform.source}: {name} does not {edge} through {level:.4g} V between "
                           f"{start * 1e9:.4g} and {end * 1e9:.4g} ns ({what})")
    return moment


def greatest(values, what):
    if not values:
        raise MeasureError(f"no {what} was measured")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"a {what} is {value}")
    return max(values)


@dataclass
class Outcome:
    early: bool
    late: bool
    set_delay: float
    return_delay: float
    slews: list


def judge(waveform, device, sequence, vdd):
    """Early and late of one sequence, and its delays in s from the last input's 50 % crossing."""
    net = device.net
    where = f"{device.name}, {sequence.label()} ({sequence.start * 1e9:.4g} ns)"
    start, turn, end = sequence.start, sequence.turn, sequence.end

    for pin in device.inputs + device.outputs:
        level = waveform.at(net(pin), start)
        if level >= LEAVE * vdd:
            raise MeasureError(f"{where}: {pin} is at {level:.3g} V where the spacer should hold")
    for pin in device.inputs:
        if pin not in sequence.arrivals and crossing(waveform, net(pin), HALF * vdd, True, start, end) is not None:
            raise MeasureError(f"{where}: {pin} rises, which is no rail of this codeword; is the deck older than its plan?")

    # arrival
    arrived, slews = [], []
    for pin in sequence.arrivals:
        ramp, back = sequence.ramp(pin)
        moment = needed(waveform, net(pin), HALF * vdd, True, start, turn, f"{where}, arrival")
        if not ramp <= moment < back:
            raise MeasureError(f"{where}: {pin} reaches half VPWR at {moment * 1e9:.4g} ns, outside its planned ramp")
        low = needed(waveform, net(pin), 0.2 * vdd, True, start, moment, f"{where}, input slew")
        high = needed(waveform, net(pin), 0.8 * vdd, True, moment, turn, f"{where}, input slew")
        arrived.append(moment)
        slews.append(high - low)
    if arrived != sorted(arrived):
        raise MeasureError(f"{where}: the inputs arrive out of the planned order")
    last = arrived[-1]

    leaving = [moment for output in device.outputs
               if (moment := crossing(waveform, net(output), LEAVE * vdd, True, start, turn)) is not None]
    if not leaving:
        raise MeasureError(f"{where}: no output leaves the spacer")
    early = min(leaving) < last

    rail = net(sequence.rail)
    needed(waveform, rail, FULL * vdd, True, start, turn, f"{where}, {sequence.rail} never reaches its codeword")
    if waveform.at(rail, turn) <= FULL * vdd:
        raise MeasureError(f"{where}: {sequence.rail} is not at its codeword when the inputs begin to return")
    set_delay = needed(waveform, rail, HALF * vdd, True, start, turn, where) - last

    # return
    returned = []
    for pin in sequence.returns:
        ramp, back = sequence.ramp(pin)
        moment = needed(waveform, net(pin), HALF * vdd, False, turn, end, f"{where}, return")
        if moment < back:
            raise MeasureError(f"{where}: {pin} falls through half VPWR at {moment * 1e9:.4g} ns, before its planned ramp")
        returned.append(moment)
    if returned != sorted(returned):
        raise MeasureError(f"{where}: the inputs return out of the planned order")
    last = returned[-1]

    high = [output for output in device.outputs if waveform.at(net(output), turn) > FULL * vdd]
    falling = [needed(waveform, net(output), FULL * vdd, False, turn, end, f"{where}, {output} never returns")
               for output in high]
    late = min(falling) < last
    return_delay = needed(waveform, rail, HALF * vdd, False, turn, end, where) - last
    for output in device.outputs:
        level = waveform.at(net(output), end)
        if level >= LEAVE * vdd:
            raise MeasureError(f"{where}: {output} is at {level:.3g} V at the end of the sequence, not back at the spacer")
    return Outcome(early, late, set_delay, return_delay, slews)


def both_high(waveform, device, vdd):
    """Samples at which both rails of an output pair are above half VPWR."""
    count = 0
    for first, second in device.pairs:
        pairs = zip(waveform[device.net(first)], waveform[device.net(second)])
        count += sum(1 for one, other in pairs if one > HALF * vdd and other > HALF * vdd)
    return count


def figures(waveform, device, plan, vdd):
    """name = value lines of one device: sequence counts, samples and delays in ps."""
    outcomes = [judge(waveform, device, sequence, vdd) for sequence in plan]
    worst_set = greatest([outcome.set_delay for outcome in outcomes], f"{device.name} codeword delay")
    worst_return = greatest([outcome.return_delay for outcome in outcomes], f"{device.name} return delay")
    found = {
        f"{device.name}_early": sum(outcome.early for outcome in outcomes),
        f"{device.name}_late": sum(outcome.late for outcome in outcomes),
    }
    if device.pairs:
        found[f"{device.name}_rails11"] = both_high(waveform, device, vdd)
    found[f"{device.name}_set_ps"] = worst_set * 1e12
    found[f"{device.name}_return_ps"] = worst_return * 1e12
    found[f"{device.name}_cycle_ps"] = (worst_set + worst_return) * 1e12
    slews = [slew for outcome in outcomes for slew in outcome.slews]
    return found, slews
