"""Table study: the time of one table point, and the error of a coarser grid interpolated between its points."""

import argparse
import sys
import time
from pathlib import Path

from .. import library
from ..characterise import conditions as cond
from ..characterise.conditions import CORNERS
from ..characterise.session import CharacteriseError, Session
from ..spice.measure import MeasureError

# study netlist of a Direct-logic full-adder bit, with its inputs and outputs in the netlist's order
RETURNED = "!A0 & !A1 & !B0 & !B1 & !CI0 & !CI1"
FULL_ADDER = library.check(library.Cell(
    "fa_study", ("A0", "A1", "B0", "B1", "CI0", "CI1"), ("CO0", "CO1", "S0", "S1"),
    set={
        "S1": "A1 & B0 & CI0 | A0 & B1 & CI0 | A0 & B0 & CI1 | A1 & B1 & CI1",
        "S0": "A0 & B0 & CI0 | A1 & B1 & CI0 | A1 & B0 & CI1 | A0 & B1 & CI1",
        "CO1": "A1 & B1 & (CI0 | CI1) | A1 & B0 & CI1 | A0 & B1 & CI1",
        "CO0": "A0 & B0 & (CI0 | CI1) | A0 & B1 & CI0 | A1 & B0 & CI0",
    },
    reset={name: RETURNED for name in ("S1", "S0", "CO1", "CO0")},
    legal="!(A0 & A1) & !(B0 & B1) & !(CI0 & CI1)",
    four_phase=True,
))


def bilinear(slews, loads, values, slew, load):
    """OpenSTA's lookup inside a table: linear in each index between the two neighbouring points."""
    for axis in (slews, loads):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ValueError("table index does not increase")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ValueError("point outside the table")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def worst_error(table, values, keep):
    """Largest error, in ns and as a share, of the sub-grid at indices keep against every other simulated point."""
    slews = [table.slews[i] for i in keep]
    loads = [table.loads[j] for j in keep]
    coarse = [[values[i][j] for j in keep] for i in keep]
    worst = (0.0, 0.0, None)
    for i, slew in enumerate(table.slews):
        for j, load in enumerate(table.loads):
            if i in keep and j in keep:
                continue
            error = bilinear(slews, loads, coarse, slew, load) - values[i][j]
            share = abs(error) / abs(values[i][j])
            if share > worst[1]:
                worst = (error, share, (slew, load))
    return worst


def worst_arc(items, kind, table, keep):
    """The arc whose table suffers most from the sub-grid, with its error."""
    found = [(worst_error(table, getattr(item, kind), keep), item.arc) for item in items]
    if not found:
        raise ValueError("no arc to study")
    return max(found, key=lambda pair: pair[0][1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.grid")
    parser.add_argument("--netlist", default="tests/cases/fa_study.spice")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--runs", default="build/study")
    args = parser.parse_args(argv)

    grid = cond.TABLES[1]
    session = Session(FULL_ADDER, CORNERS[args.corner], Path(args.netlist), Path(args.runs) / args.corner, grid)
    switching = sum(1 for run in session.runs if run.kind in ("arc", "settled"))
    print(f"fa_study {args.corner}: {len(session.arcs)} arcs, {len(session.runs)} runs ({switching} switching)", flush=True)
    began = time.monotonic()
    try:
        figures = session.simulate(lambda session, count: print(f"{count} of {len(session.runs)} runs", flush=True)
                                   if count % 100 == 0 else None)
    except (CharacteriseError, MeasureError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    print(f"session {time.monotonic() - began:.1f} s, {session.per_run:.3f} s a run after the models loaded")

    # the 3 by 3 grid is the 5 by 5 grid's first, middle and last index
    keep = (0, 2, 4)
    for kind in ("delay", "slew"):
        (error, share, point), arc = worst_arc(figures.arcs, kind, grid, keep)
        edge = "rise" if arc.output_rising else "fall"
        print(f"3 by 3 {kind}: worst {share:.1%} ({error * 1e3:+.1f} ps) at slew {point[0]} ns, load {point[1]} pF, "
              f"{arc.pin} to {arc.output} {edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
