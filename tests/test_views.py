import re
import subprocess
from pathlib import Path

import pytest

from wisp_rail import frame, library
from wisp_rail.cells import DRAWN
from wisp_rail.characterise.liberty import read
from wisp_rail.views import lef, verilog

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "wisp_rail__tt_025C_1v80.lib"


def test_lef_area_by_hand():
    text = (ROOT / "lef" / "c2_x1.lef").read_text()
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    # 8 columns of the unithd site, 0.46 um by 2.72 um
    assert width * height == pytest.approx(8 * 0.46 * 2.72, abs=1e-6)
    assert width * height == pytest.approx(10.0096, abs=1e-6)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_lef_pins_follow_schematic(name):
    module = DRAWN[name]
    text = lef.abstract(name, module.draw(), library.CELLS[name], frame.width(module.COLUMNS))
    assert re.findall(r"^  PIN (\S+)", text, re.M) == list(library.CELLS[name].ports)
    assert "SITE unithd ;" in text


def test_lef_refuses_unlabelled_pin():
    drawing = frame.frame(2)
    cell = library.Cell("lonely", ("A",), ("Y",), function={"Y": "!A"})
    with pytest.raises(lef.AbstractError, match="A"):
        lef.abstract("lonely", drawing, cell, frame.width(2))


def simulate(tmp_path, stimulus, *flags):
    """The c2_x1 model with its tt path delays under a bench of A and B edges; the lines it prints."""
    model = tmp_path / "c2_x1.v"
    model.write_text(verilog.model(library.CELLS["c2_x1"], verilog.Timing.read(TYPICAL), "lib"))
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
    reg A = 0, B = 0;
    wire Y;
    c2_x1 dut (.A(A), .B(B), .Y(Y));
    initial begin
{stimulus}
    end
endmodule
""")
    subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "sim"), str(model), str(bench)], check=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout.split()


def test_verilog_holds_state(tmp_path):
    out = simulate(tmp_path, """        #1 A = 1; #1 $display("%b", Y);
        #1 B = 1; #1 $display("%b", Y);
        #1 A = 0; #1 $display("%b", Y);
        #1 B = 0; #1 $display("%b", Y);
        #1 B = 1; #1 $display("%b", Y);""")
    assert out == ["0", "1", "1", "0", "0"]


def test_library_refuses_garbled_cell():
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("half", ("A",), ("Y",), set={"Y": "A"}))
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("twice", ("A", "A"), ("Y",), function={"Y": "A"}))
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("none", ("A",), ("Y",)))
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("iso", ("A",), ("Y",), function={"Y": "A & !E"}, isolation="E"))


def test_isolation_cell_marked_in_liberty():
    cell = next(cell for cell in read(TYPICAL).get_groups("cell") if cell.args[0].value == "iso_spc_x1")
    assert str(cell["is_isolation_cell"]) == "true"
    roles = {pin.args[0].value: [attribute.name for attribute in pin.attributes if attribute.name.startswith("isolation")]
             for pin in cell.get_groups("pin")}
    assert roles == {"A0": ["isolation_cell_data_pin"], "A1": ["isolation_cell_data_pin"],
                     "ISO": ["isolation_cell_enable_pin"], "Y0": [], "Y1": []}
    others = [cell for cell in read(TYPICAL).get_groups("cell") if cell.args[0].value != "iso_spc_x1"]
    assert others and all(cell["is_isolation_cell"] is None for cell in others)


def liberty_rise(pin):
    cell = next(cell for cell in read(TYPICAL).get_groups("cell") if cell.args[0].value == "c2_x1")
    output = next(group for group in cell.get_groups("pin") if group.args[0].value == "Y")
    timing = next(group for group in output.get_groups("timing")
                  if group["related_pin"].value == pin and group.get_groups("cell_rise"))
    # middle of the 5 by 5 grid
    return timing.get_groups("cell_rise")[0].get_array("values")[2][2]


def test_specify_delay_is_the_middle_table_entry():
    text = verilog.model(library.CELLS["c2_x1"], verilog.Timing.read(TYPICAL), "lib")
    rise = float(re.search(r"\(A \+=> Y\) = \((\S+),", text).group(1))
    assert rise == pytest.approx(liberty_rise("A"), abs=0.0005)


def test_specify_delay_reaches_simulation(tmp_path):
    out = simulate(tmp_path, """        #1 B = 1;
        #1 A = 1;
        @(posedge Y) $display("%0.3f", $realtime - 2.0);""", "-gspecify")
    assert float(out[0]) == pytest.approx(liberty_rise("A"), abs=0.0015)


def test_timing_refuses_missing_and_garbled_liberty(tmp_path):
    with pytest.raises(verilog.TimingError, match="no Liberty"):
        verilog.Timing.read(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (c2_x1) { pin (Y) { timing () { ")
    with pytest.raises(verilog.TimingError):
        verilog.Timing.read(garbled)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) { }\n")
    with pytest.raises(verilog.TimingError, match="no timing of c2_x1"):
        verilog.model(library.CELLS["c2_x1"], verilog.Timing.read(empty), "empty")


def test_one_edge_path_takes_a_single_delay():
    # A0 falling drops Y1 of dl_and2_x1, and no A0 edge raises it
    timing = verilog.Timing({"dl_and2_x1": {("A0", "Y1"): {"senses": {"positive_unate"}, "fall": 0.4},
                                            ("A1", "Y1"): {"senses": {"positive_unate"}, "rise": 0.2, "fall": 0.45}}}, "lib")
    lines = verilog.specify(library.CELLS["dl_and2_x1"], timing)
    assert "        (A0 +=> Y1) = 0.400;" in lines
    assert "        (A1 +=> Y1) = (0.200, 0.450);" in lines
    timing.paths["dl_and2_x1"][("A0", "Y1")] = {"senses": {"positive_unate"}}
    with pytest.raises(verilog.TimingError, match="neither a rise nor a fall"):
        verilog.specify(library.CELLS["dl_and2_x1"], timing)
