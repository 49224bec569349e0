"""Corners, table grids and simulation settings of the characterisation."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddl: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"wisp_rail__{self.name}_{self.temp:03.0f}C_{volts}"


CORNERS = {corner.name: corner for corner in [
    Corner("tt", "tt", 1.80, 25, 1.20),
    Corner("ss", "ss", 1.60, 100, 1.08),
]}


@dataclass(frozen=True)
class Table:
    slews: tuple  # ns, 20 % to 80 % of the input ramp
    loads: tuple  # pF

    @property
    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2


# grids by drive strength, the x1 grid reaching about ten cell inputs and a short wire
TABLES = {
    1: Table((0.01, 0.04, 0.12, 0.4, 1.2), (0.0005, 0.002, 0.006, 0.018, 0.05)),
}

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
MAX_STEP_PS = 10
# an output into a few fF switches in 30 to 45 ps, whose slew a 10 ps step reads up to 2.8 ps long
FINE_STEP_PS = 5
FINE_LOAD_PF = 0.01
WALK_SLEW_NS = 0.05
WALK_QUIET_NS = 0.5
LEAD_NS = 0.2
# a settled run starts from the side state's operating point, outputs pulled to their levels until
# the release, which is the state after an unbounded wait; its measured edge follows at SETTLED_EDGE_NS
PULL_SIEMENS = 0.01
PULL_RELEASE_NS = 0.2
SETTLED_EDGE_NS = 0.5
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 80.0
# leakage: floating stack nodes take milliseconds to reach their DC levels
HOLD_S = 10e-3
HOLD_STEP_S = 100e-6
LEAKAGE_WINDOW_S = 1e-3


def drive(name):
    """x1, x2 ... from the cell's name."""
    try:
        return int(name.rsplit("_x", 1)[1])
    except (IndexError, ValueError):
        raise ValueError(f"{name}: no drive strength _xN in the name") from None


def table(name):
    strength = drive(name)
    if strength not in TABLES:
        raise ValueError(f"{name}: no table grid for drive x{strength}")
    return TABLES[strength]


def ramp(slew_ns):
    """Full length of a straight ramp whose 20 % to 80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def max_step_ps(load_pf):
    """Largest time step of a run that measures an edge into this load."""
    return FINE_STEP_PS if load_pf < FINE_LOAD_PF else MAX_STEP_PS
