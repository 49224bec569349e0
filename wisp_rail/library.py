"""Each cell's pins, function and legal inputs, as the Verilog and Liberty views are written from them."""

from dataclasses import dataclass, field

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    set: dict = field(default_factory=dict)
    reset: dict = field(default_factory=dict)
    function: dict = field(default_factory=dict)
    legal: str = ""
    about: str = ""
    # dual-rail data: inputs rise only while every output is low and fall only once one is high
    four_phase: bool = False
    # an isolation cell's enable pin; the other inputs are its data pins
    isolation: str = ""

    @property
    def ports(self):
        """The schematic's port order: signals, then the supplies, each group by name."""
        return tuple(sorted(self.inputs + self.outputs)) + SUPPLIES

    @property
    def sequential(self):
        return bool(self.set)


class LibraryError(ValueError):
    pass


def check(cell):
    names = cell.inputs + cell.outputs
    if len(set(names)) != len(names):
        raise LibraryError(f"{cell.name}: a pin is named twice")
    for output in cell.outputs:
        if (output in cell.set) != (output in cell.reset):
            raise LibraryError(f"{cell.name}: {output} has a set function and no reset, or the reverse")
        if (output in cell.set) == (output in cell.function):
            raise LibraryError(f"{cell.name}: {output} needs either a function or a set and a reset")
    if cell.isolation and cell.isolation not in cell.inputs:
        raise LibraryError(f"{cell.name}: the isolation enable {cell.isolation} is no input")
    return cell


# dual-rail pairs: never 11, and a rail resets only once every input is back at the spacer.
# the gates are walked through every legal input, not the four-phase order alone, because
# a pair that moves from one codeword to the other reaches arcs such as A0 fall to Y1 fall
PAIRS = "!(A0 & A1) & !(B0 & B1)"
SPACER = "!A0 & !A1 & !B0 & !B1"

CELLS = {cell.name: check(cell) for cell in [
    Cell("c2_x1", ("A", "B"), ("Y",), set={"Y": "A & B"}, reset={"Y": "!A & !B"},
         about="Muller C-element: Y rises once both inputs are high, falls once both are low, and holds otherwise"),
    Cell("dl_and2_x1", ("A0", "A1", "B0", "B1"), ("Y0", "Y1"),
         set={"Y0": "A0 & B0 | A0 & B1 | A1 & B0", "Y1": "A1 & B1"},
         reset={"Y0": SPACER, "Y1": SPACER}, legal=PAIRS,
         about="dual-rail AND: a rail rises once both pairs hold a codeword of its value, and falls once both are back at 00"),
    Cell("dl_xor2_x1", ("A0", "A1", "B0", "B1"), ("Y0", "Y1"),
         set={"Y0": "A0 & B0 | A1 & B1", "Y1": "A1 & B0 | A0 & B1"},
         reset={"Y0": SPACER, "Y1": SPACER}, legal=PAIRS,
         about="dual-rail XOR: a rail rises once both pairs hold a codeword of its value, and falls once both are back at 00"),
    Cell("iso_spc_x1", ("A0", "A1", "ISO"), ("Y0", "Y1"), function={"Y0": "A0 & !ISO", "Y1": "A1 & !ISO"}, isolation="ISO",
         about="dual-rail isolation: each rail follows its input while ISO is low, and both are held at 0 while ISO is high"),
]}
