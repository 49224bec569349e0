"""c2_x1's Liberty figures against a second method: small-signal capacitance and ngspice's own supply integral."""

import re
import subprocess
from pathlib import Path

import pytest

from wisp_rail import kit
from wisp_rail.characterise.liberty import read

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "wisp_rail__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "c2_x1.spice"
VDD = 1.8
BIASES = [0.1 * step for step in range(19)]
FREQUENCY = 100e6
SLEW, LOAD = 0.04, 0.006

DECK = """* c2_x1 second method
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear
v_vpwr VPWR 0 1.8
v_vpb VPB 0 1.8
v_a A 0 dc 0 ac 1 pwl(0 0 3n 0 {ramp_end}n 1.8)
v_b B 0 pwl(0 0 1n 0 1.05n 1.8)
c_y Y 0 {load}p
xdut A B Y 0 0 VPB VPWR c2_x1
.nodeset v(Y)=0
.control
tran 1p 6n 0 10p
meas tran q_vpwr integ i(v_vpwr) from=2.9n to=6n
meas tran q_vpb integ i(v_vpb) from=2.9n to=6n
echo "charge $&q_vpwr $&q_vpb"
alter v_b dc=0
alter @v_b[pwl] = [ 0 0 ]
foreach bias {biases}
  alter v_a dc=$bias
  alter @v_a[pwl] = [ 0 $bias ]
  ac lin 1 {frequency} {frequency}
  let current = imag(i(v_a))
  echo "ac $bias $&current"
end
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}: run make first")
    folder = tmp_path_factory.mktemp("second")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(DECK.format(
        models=kit.tech("combined", "sky130.lib.spice"), netlist=NETLIST, load=LOAD, ramp_end=3 + SLEW / 0.6,
        biases=" ".join(f"{bias:.2f}" for bias in BIASES), frequency=FREQUENCY))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def liberty_cell():
    return next(cell for cell in read(LIBERTY).get_groups("cell") if cell.args[0].value == "c2_x1")


def test_input_capacitance_against_ac(ngspice):
    # c(v) = imag(i) / (2 pi f), averaged over the swing, against Liberty's charge over swing
    points = [(float(bias), float(value)) for bias, value in re.findall(r"^ac (\S+) (\S+)", ngspice, re.M)]
    assert len(points) == len(BIASES)
    farads = [abs(value) / (2 * 3.141592653589793 * FREQUENCY) for _, value in points]
    mean = sum((farads[k] + farads[k + 1]) / 2 * (points[k + 1][0] - points[k][0]) for k in range(len(points) - 1))
    mean /= points[-1][0] - points[0][0]
    pin = next(pin for pin in liberty_cell().get_groups("pin") if pin.args[0].value == "A")
    listed = float(pin["rise_capacitance"]) * 1e-12
    assert mean == pytest.approx(listed, rel=0.2)


def test_energy_against_supply_integral(ngspice):
    found = re.search(r"^charge (\S+) (\S+)", ngspice, re.M)
    assert found, "ngspice measured no supply charge"
    charge = float(found.group(1)) + float(found.group(2))
    cell = liberty_cell()
    leakage = next(float(group["value"]) for group in cell.get_groups("leakage_power") if group["when"].value == "A&B&Y")
    drawn = -VDD * charge - LOAD * 1e-12 * VDD ** 2 - leakage * 1e-9 * 3.1e-9
    pin = next(pin for pin in cell.get_groups("pin") if pin.args[0].value == "Y")
    power = next(group for group in pin.get_groups("internal_power")
                 if group["related_pin"].value == "A" and group.get_groups("rise_power"))
    table = power.get_groups("rise_power")[0]
    slews = [float(value) for value in table["index_1"][0].value.split(",")]
    loads = [float(value) for value in table["index_2"][0].value.split(",")]
    listed = table.get_array("values")[slews.index(SLEW)][loads.index(LOAD)] * 1e-12
    assert drawn == pytest.approx(listed, rel=0.05)
