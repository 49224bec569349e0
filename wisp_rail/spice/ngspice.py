"""Run folders, environment and release of the ngspice sessions, one thread each."""

import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class NgspiceError(RuntimeError):
    pass


def cores():
    return len(os.sched_getaffinity(0))


def environment():
    return {**os.environ, "OMP_NUM_THREADS": "1"}


def prepare(folder, deck):
    """An empty run folder holding the deck and a single-threaded .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)


def batch(folder):
    """ngspice in batch mode on the folder's deck.sp: the text of its ngspice.log and its exit code."""
    log = Path(folder) / "ngspice.log"
    with open(log, "w") as output:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                 env=environment())
    return log.read_text(errors="replace"), process.returncode


def simulator():
    """The ngspice release, as its banner names it."""
    banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", banner)
    if not found:
        raise NgspiceError("ngspice -v names no release")
    return found.group(0)
