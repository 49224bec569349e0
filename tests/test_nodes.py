import pytest

from wisp_rail.spice.netlist import NetlistError
from wisp_rail.studies.nodes import Node, NodeError, femtofarads, main, measure, table

PORTS = "A B Y VGND VNB VPB VPWR"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

SCHEMATIC = f"""* tiny schematic
.subckt tiny {PORTS}
XM1 m A VGND VNB {NFET} w=0.5 l=0.15 ad=0.1 as=0.2
XM2 k B m VNB {NFET} w=0.5 l=0.15 ad=0.05
+ as=0.07
XM3 Y k VPWR VPB {PFET} w=0.5 l=0.15 ad=0.3 as=0.3
.ends tiny
"""

DEVICES = f"""X0 VGND A m VNB {NFET} ad=0.3 as=0.12 w=0.5 l=0.15
X1 M B k VNB {NFET} ad=0.06 as=0.25 w=0.5 l=0.15
X2 Y k VPWR VPB {PFET} ad=0.4 as=0.4 w=0.5 l=0.15
"""

CAPACITORS = """C0 m VGND 0.5f
C1 M vpb 2e-16
C2 m 0 0.1fF
C3 m k 0.3f
C4 k m 0.0002p
C5 m A 4e-16
C6 k Y 1.5e-16
C7 A Y 9f
"""


def extracted(body=DEVICES + CAPACITORS):
    return f"* tiny, extracted\n.subckt tiny {PORTS}\n{body}.ends tiny\n"


def files(tmp_path, drawn=None, schematic=SCHEMATIC):
    (tmp_path / "drawn.spice").write_text(extracted() if drawn is None else drawn)
    (tmp_path / "schematic.spice").write_text(schematic)
    return tmp_path / "drawn.spice", tmp_path / "schematic.spice"


def test_sums_by_hand(tmp_path):
    m, k = measure(*files(tmp_path), "tiny")
    assert m.name == "m" and k.name == "k"
    assert m.supplies_ff == pytest.approx(0.8)
    assert m.couplings == pytest.approx({"A": 0.4, "k": 0.5})
    assert m.coupled_ff == pytest.approx(0.9)
    assert m.total_ff == pytest.approx(1.7)
    assert m.largest == ("k", pytest.approx(0.5))
    assert m.drawn_area_um2 == pytest.approx(0.18)
    assert m.schematic_area_um2 == pytest.approx(0.17)
    assert k.supplies_ff == 0
    assert k.couplings == pytest.approx({"Y": 0.15, "m": 0.5})
    assert k.total_ff == pytest.approx(0.65)
    assert k.drawn_area_um2 == pytest.approx(0.25)
    assert k.schematic_area_um2 == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_coupling_in_either_order(tmp_path, order):
    lines = ["C0 m A 0.2f", "C1 m B 0.3f"][::order]
    m, _ = measure(*files(tmp_path, extracted(DEVICES + "\n".join(lines) + "\n")), "tiny")
    assert m.largest == ("B", pytest.approx(0.3))


def test_largest_coupling_between_equals_is_the_first_by_name():
    assert Node("m", 0.0, {"k": 0.5, "A": 0.5}, 0.0, 0.0).largest == ("A", 0.5)
    assert Node("m", 0.0, {}, 0.0, 0.0).largest is None


@pytest.mark.parametrize("text, value", [
    ("8.3634e-16", 0.83634), ("1.2fF", 1.2), ("1.2F", 1.2), ("0.5p", 500), ("2E-3N", 2000), ("1u", 1e9), ("0", 0)])
def test_capacitor_values(text, value):
    assert femtofarads(text, "here") == pytest.approx(value)


def test_node_missing_from_the_extraction_fails(tmp_path):
    drawn = extracted(DEVICES.replace(" k ", " j ") + "C0 m VGND 1f\n")
    with pytest.raises(NodeError, match="touches k"):
        measure(*files(tmp_path, drawn), "tiny")


@pytest.mark.parametrize("line", [
    "C9 m VGND", "C9 m VGND 1f 2f", "C9 m VGND -1f", "C9 m VGND 1.2q", "C9 m VGND abc", "C9 m VGND 1e",
    "C9 m VGND nan", "C9 m M 1f", "R9 m VGND 1k"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(NodeError):
        measure(*files(tmp_path, extracted(DEVICES + CAPACITORS + line + "\n")), "tiny")


@pytest.mark.parametrize("old, new", [(" as=0.07", ""), ("ad=0.1 ", ""), ("ad=0.1", "ad=0.1p"), ("ad=0.1", "ad=x"),
                                      ("ad=0.1", "ad=0.1 ad=0.1")])
def test_schematic_without_junction_areas_fails(tmp_path, old, new):
    with pytest.raises(NodeError, match="XM[12]"):
        measure(*files(tmp_path, schematic=SCHEMATIC.replace(old, new)), "tiny")


def test_extracted_device_without_junction_area_fails(tmp_path):
    with pytest.raises(NodeError, match="X1"):
        measure(*files(tmp_path, extracted(DEVICES.replace("ad=0.06 ", "") + CAPACITORS)), "tiny")


def test_missing_file_or_subcircuit_fails(tmp_path):
    drawn, schematic = files(tmp_path)
    with pytest.raises(NetlistError):
        measure(tmp_path / "none.spice", schematic, "tiny")
    with pytest.raises(NetlistError):
        measure(drawn, schematic, "other")


# report

def test_table_row():
    rows = table([Node("m", 0.8, {"A": 0.4, "k": 0.5}, 0.18, 0.17), Node("k", 0.0, {}, 0.25, 0.05)])
    assert rows[3].split() == ["m", "0.80", "0.90", "1.70", "k", "0.50", "0.180", "0.170"]
    assert rows[4].split() == ["k", "0.00", "0.00", "0.00", "none", "0.250", "0.050"]


def test_command_fails_plainly(tmp_path, capsys):
    argv = ["--cells", "dl_and2_x1", "--extracted", str(tmp_path / "{cell}.spice"),
            "--schematics", str(tmp_path / "{cell}" / "gated_one.spice")]
    assert main(argv) == 1
    assert capsys.readouterr().err.startswith("node report failed: ")
    assert (tmp_path / "dl_and2_x1" / "gated_one.spice").is_file()
