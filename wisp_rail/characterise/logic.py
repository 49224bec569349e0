"""States, arcs and the walks that reach them, from a cell's description in the library."""

from collections import deque
from dataclasses import dataclass
from itertools import product

from sympy import symbols
from sympy.logic import SOPform

from ..spice.logic import LogicError, evaluate


@dataclass(frozen=True)
class State:
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Event:
    """One input edge from a settled state, and where it leads."""
    before: State
    pin: str
    rising: bool
    after: State


class Machine:
    """A cell's settled states: inputs, and each output's value, from its function or its set and reset."""

    def __init__(self, cell):
        self.cell = cell
        self.inputs = cell.inputs
        self.outputs = cell.outputs
        self.first = None

    def legal(self, vector):
        if not self.cell.legal:
            return True
        return bool(evaluate(self.cell.legal, dict(zip(self.inputs, vector))))

    def next(self, vector, outputs):
        values = dict(zip(self.inputs, vector))
        values.update(zip(self.outputs, outputs))
        result = []
        for name, value in zip(self.outputs, outputs):
            if name in self.cell.function:
                result.append(evaluate(self.cell.function[name], values))
            elif evaluate(self.cell.set[name], values):
                if evaluate(self.cell.reset[name], values):
                    raise LogicError(f"{self.cell.name}: {name} is set and reset at once by {values}")
                result.append(1)
            elif evaluate(self.cell.reset[name], values):
                result.append(0)
            else:
                result.append(value)
        return tuple(result)

    def settle(self, vector, outputs):
        seen = set()
        while outputs not in seen:
            seen.add(outputs)
            following = self.next(vector, outputs)
            if following == outputs:
                return State(vector, outputs)
            outputs = following
        raise LogicError(f"{self.cell.name}: outputs oscillate at inputs {vector}")

    def start(self):
        """Every input low, where every output is decided by the inputs alone."""
        if self.first is None:
            self.first = self.decide()
        return self.first

    def decide(self):
        vector = tuple(0 for _ in self.inputs)
        if not self.legal(vector):
            raise LogicError(f"{self.cell.name}: the all-low input is not legal")
        ends = {self.settle(vector, outputs) for outputs in product((0, 1), repeat=len(self.outputs))}
        if len(ends) != 1:
            raise LogicError(f"{self.cell.name}: the outputs are not decided with every input low")
        return ends.pop()

    def step(self, state, pin):
        index = self.inputs.index(pin)
        vector = list(state.inputs)
        vector[index] = 1 - vector[index]
        vector = tuple(vector)
        if not self.legal(vector):
            return None
        if self.cell.four_phase and (vector[index] == 1) == any(state.outputs):
            return None
        return Event(state, pin, vector[index] == 1, self.settle(vector, state.outputs))

    def walks(self):
        """Each reachable state with the shortest sequence of input edges that reaches it from the start."""
        start = self.start()
        paths = {start: ()}
        queue = deque([start])
        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                event = self.step(state, pin)
                if event and event.after not in paths:
                    paths[event.after] = paths[state] + (event,)
                    queue.append(event.after)
        return paths

    def events(self):
        """Every legal single-input edge from every reachable state."""
        paths = self.walks()
        found = []
        for state in paths:
            for pin in self.inputs:
                event = self.step(state, pin)
                if event:
                    found.append(event)
        return paths, found


@dataclass(frozen=True)
class Arc:
    """A timing arc: the related pin's edge, the output's edge, and the side states that give it."""
    pin: str
    rising: bool
    output: str
    output_rising: bool
    events: tuple

    @property
    def sense(self):
        return "positive_unate" if self.rising == self.output_rising else "negative_unate"


@dataclass(frozen=True)
class Quiet:
    """Input edges that move no output, grouped by the side state that Liberty's when names."""
    pin: str
    when: str
    events: tuple


def side(event, machine):
    return {name: value for name, value in zip(machine.inputs, event.before.inputs) if name != event.pin}


def when(events, machine, outputs=False):
    """The side condition that covers exactly these events' side states, as a Liberty expression."""
    names = [name for name in machine.inputs if name != events[0].pin]
    vectors = []
    for event in events:
        values = side(event, machine)
        vector = [values[name] for name in names]
        if outputs:
            vector += list(event.before.outputs)
        vectors.append(vector)
    if outputs:
        names = names + list(machine.outputs)
    if not names:
        return ""
    variables = symbols(names)
    return liberty_expression(SOPform(variables, vectors))


def liberty_expression(expression):
    text = str(expression)
    if text == "True":
        return ""
    return text.replace("~", "!").replace(" ", "")


def arcs(machine):
    """Timing arcs of the cell; each keeps every side state that gives it."""
    _, events = machine.events()
    groups = {}
    for event in events:
        for index, output in enumerate(machine.outputs):
            before, after = event.before.outputs[index], event.after.outputs[index]
            if before != after:
                key = (event.pin, event.rising, output, after == 1)
                groups.setdefault(key, []).append(event)
    return [Arc(pin, rising, output, output_rising, tuple(found))
            for (pin, rising, output, output_rising), found in sorted(groups.items(), key=lambda item: (item[0][2], item[0][0], not item[0][1]))]


def quiet(machine):
    """Input edges that move no output, by pin and side state (outputs included)."""
    _, events = machine.events()
    groups = {}
    for event in events:
        if event.before.outputs == event.after.outputs:
            values = tuple(sorted(side(event, machine).items())) + tuple(zip(machine.outputs, event.before.outputs))
            groups.setdefault((event.pin, values), []).append(event)
    found = []
    for (pin, _), members in sorted(groups.items()):
        found.append(Quiet(pin, when(members, machine, outputs=True), tuple(members)))
    return found


def state_when(state, machine):
    names = list(machine.inputs) + list(machine.outputs)
    values = list(state.inputs) + list(state.outputs)
    return "&".join(name if value else f"!{name}" for name, value in zip(names, values))
