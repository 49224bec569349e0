"""Liberty from ngspice runs on the extracted netlists: one session per cell and corner, one process per core."""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import library
from .conditions import CORNERS
from .liberty import write
from .measure import MeasureError
from .session import CharacteriseError, Session

__all__ = ["CORNERS", "CharacteriseError", "MeasureError", "Session", "characterise", "cores"]


def cores():
    return len(os.sched_getaffinity(0))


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
    print(f"characterised {len(names)} cells at {len(corners)} corners in {time.monotonic() - began:.1f} s", flush=True)
    return figures


def simulator():
    """The ngspice release, as its banner names it."""
    banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", banner)
    if not found:
        raise CharacteriseError("ngspice -v names no release")
    return found.group(0)


def libraries(figures, command):
    texts = {}
    release = simulator()
    for corner in sorted({item.corner.name for item in figures}):
        items = [item for item in figures if item.corner.name == corner]
        texts[corner] = write(CORNERS[corner], items, command, release)
    return texts
