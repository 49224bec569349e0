"""Liberty from ngspice runs on the extracted netlists: one session per cell and corner, one process per core."""

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import library
from ..spice.measure import MeasureError
from ..spice.ngspice import NgspiceError, cores, simulator
from .conditions import CORNERS
from .liberty import write
from .session import CharacteriseError, Session

__all__ = ["CORNERS", "CharacteriseError", "MeasureError", "NgspiceError", "Session", "characterise"]


def report(session, count):
    total = len(session.runs)
    tenth = count * 10 // total
    if tenth <= session.reported:
        return
    session.reported = tenth
    arcs = session.arcs_done(count)
    print(f"{session.cell.name} {session.corner.name}: {arcs} of {len(session.arcs)} arcs, "
          f"{count} of {total} runs", flush=True)


def characterise(names, corners, netlist, folder, jobs=None):
    """Figures for every cell at every corner, the largest sessions first."""
    sessions = []
    for name in names:
        for corner in corners:
            path = Path(netlist.format(cell=name))
            sessions.append(Session(library.CELLS[name], CORNERS[corner], path, Path(folder) / name / corner))
    sessions.sort(key=lambda session: -len(session.runs))
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        futures = [pool.submit(session.simulate, report) for session in sessions]
        figures = [future.result() for future in futures]
    for session in sessions:
        per_run = f"{session.per_run:.3f} s a run" if session.per_run else "no run timed"
        print(f"{session.cell.name} {session.corner.name}: {len(session.runs)} runs in {session.seconds:.1f} s, "
              f"{per_run}", flush=True)
    for item in figures:
        if item.spreads is None:
            raise CharacteriseError(f"{item.cell.name} {item.corner.name}: no point with a positive delay in both runs")
        (most, where_most), (least, where_least) = item.spreads
        print(f"{item.cell.name} {item.corner.name}: settled over walked delay, where both are positive, {most:+.1%} ({where_most}) "
              f"to {least:+.1%} ({where_least})", flush=True)
    print(f"characterised {len(names)} cells at {len(corners)} corners in {time.monotonic() - began:.1f} s", flush=True)
    return figures


def libraries(figures, command):
    texts = {}
    release = simulator()
    for corner in sorted({item.corner.name for item in figures}):
        items = [item for item in figures if item.corner.name == corner]
        texts[corner] = write(CORNERS[corner], items, command, release)
    return texts
