"""The process kit under $PDK_ROOT. wisp-rail draws for sky130A only."""

import os
from pathlib import Path

KIT = "sky130A"


class KitError(ValueError):
    pass


def root(name=None):
    """The kit's folder; name defaults to $PDK, else sky130A."""
    name = name or os.environ.get("PDK") or KIT
    if name != KIT:
        raise KitError(f"kit {name!r}: wisp-rail's rules, devices and frame are sky130A's only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    folder = Path(base) / name
    if not folder.is_dir():
        raise KitError(f"no kit at {folder}")
    return folder


def tech(*parts, name=None):
    path = root(name).joinpath("libs.tech", *parts)
    if not path.exists():
        raise KitError(f"the kit has no {path}")
    return path
