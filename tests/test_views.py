import re
import subprocess
from pathlib import Path

import pytest

from wisp_rail import frame, library
from wisp_rail.cells import DRAWN
from wisp_rail.views import lef, verilog

ROOT = Path(__file__).resolve().parent.parent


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


def test_verilog_holds_state(tmp_path):
    model = tmp_path / "c2_x1.v"
    model.write_text(verilog.model(library.CELLS["c2_x1"]))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
    reg A = 0, B = 0;
    wire Y;
    c2_x1 dut (.A(A), .B(B), .Y(Y));
    initial begin
        #1 A = 1; #1 $display("%b", Y);
        #1 B = 1; #1 $display("%b", Y);
        #1 A = 0; #1 $display("%b", Y);
        #1 B = 0; #1 $display("%b", Y);
        #1 B = 1; #1 $display("%b", Y);
    end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(model), str(bench)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout.split()
    assert out == ["0", "1", "1", "0", "0"]


def test_library_refuses_garbled_cell():
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("half", ("A",), ("Y",), set={"Y": "A"}))
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("twice", ("A", "A"), ("Y",), function={"Y": "A"}))
    with pytest.raises(library.LibraryError):
        library.check(library.Cell("none", ("A",), ("Y",)))
