import subprocess
import sys

import pytest

from wisp_rail import kit
from wisp_rail.pcells import PCellError, fet


def test_sky130a_found():
    assert (kit.root("sky130A") / "libs.tech").is_dir()
    assert kit.tech("magic", "sky130A.tech").is_file()


def test_nokit_refused(monkeypatch):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root()
    with pytest.raises(PCellError, match="nokit"):
        fet("nokit_nfet", 0.42)


def test_missing_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no kit"):
        kit.root("sky130A")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.root("sky130A")


def test_cli_refuses_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wisp_rail", "layout", "nokit_cell", "--to", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "no drawn cell" in result.stderr
