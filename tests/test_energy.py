import math
import subprocess

import pytest

from waves import at, wrdata
from wisp_rail import kit
from wisp_rail.benches import dualrail
from wisp_rail.benches.fourphase import Device
from wisp_rail.spice.measure import LEAST_SAMPLES, MeasureError, Waveform, charge

VDD = 1.8
NS = 1e-9
PS = 1e-12
AND2 = dualrail.DEVICES[1]


def triangle(peak, start=1 * NS, rise=100 * PS, fall=200 * PS):
    return [(0.0, 0.0), (start, 0.0), (start + rise, peak), (start + rise + fall, 0.0), (2 * NS, 0.0)]


def trace(points):
    times = sorted({moment for moment, _ in points} | {step * 50 * PS for step in range(41)})
    return Waveform({"time": times, "i(vpwr_and2)": [at(points, moment) for moment in times]})


# charge

def test_charge_of_a_triangular_pulse():
    # 2 mA for a 300 ps base: half of 2 mA times 300 ps
    assert charge(trace(triangle(-2e-3)), "i(vpwr_and2)", 0.0, 2 * NS) == pytest.approx(0.3e-12, rel=1e-9)


def test_a_source_that_takes_current_delivers_negative_charge():
    assert charge(trace(triangle(2e-3)), "i(vpwr_and2)", 0.0, 2 * NS) == pytest.approx(-0.3e-12, rel=1e-9)


def test_charge_of_part_of_a_ramp():
    # to 1.05 ns the current has reached 1 mA, so half of 1 mA times 50 ps
    assert charge(trace(triangle(-2e-3)), "i(vpwr_and2)", 0.5 * NS, 1.05 * NS) == pytest.approx(25e-15, rel=1e-9)


@pytest.mark.parametrize("start, end, fails", [
    (0.0, 2 * NS, False),
    (0.0, 2 * NS + 1 * PS, True),
    (-1 * PS, 2 * NS, True),
    (1.5 * NS, 1.5 * NS, True),
    (1.5 * NS, 1 * NS, True),
    (0.0, math.nan, True),
])
def test_window_outside_the_trace(start, end, fails):
    waveform = trace(triangle(-2e-3))
    if fails:
        with pytest.raises(MeasureError, match="outside the run"):
            charge(waveform, "i(vpwr_and2)", start, end)
    else:
        charge(waveform, "i(vpwr_and2)", start, end)


def test_missing_current_vector():
    with pytest.raises(MeasureError, match="no vector i\\(vbuf_and2\\)"):
        charge(trace(triangle(-2e-3)), "i(vbuf_and2)", 0.0, 2 * NS)


@pytest.mark.parametrize("samples, fails", [(LEAST_SAMPLES, False), (LEAST_SAMPLES - 1, True)])
def test_too_few_samples(samples, fails):
    times = [index * NS for index in range(6)]
    waveform = Waveform({"time": times, "i(vpwr_and2)": [-1e-3] * 6})
    # a window from just before one sample holds that sample and the ones after it
    start = 1 * NS - 1 * PS
    end = start + samples * NS - 2 * PS
    if fails:
        with pytest.raises(MeasureError, match=f"fewer than {LEAST_SAMPLES}"):
            charge(waveform, "i(vpwr_and2)", start, end)
    else:
        assert charge(waveform, "i(vpwr_and2)", start, end) == pytest.approx(1e-3 * (end - start), rel=1e-9)


@pytest.mark.parametrize("where, fails", [(1, True), (5, False)])
def test_non_finite_sample(where, fails):
    times = [index * NS for index in range(6)]
    values = [-1e-3] * 6
    values[where] = math.nan
    waveform = Waveform({"time": times, "i(vpwr_and2)": values})
    if fails:
        with pytest.raises(MeasureError, match="not finite"):
            charge(waveform, "i(vpwr_and2)", 0.0, 3 * NS)
    else:
        assert charge(waveform, "i(vpwr_and2)", 0.0, 3 * NS) == pytest.approx(3e-12, rel=1e-9)


# energy per cycle of a bench device

def test_energy_per_cycle_by_hand(tmp_path):
    plan = dualrail.plans()["dl_and2_x1"]
    start, end = plan[0].start, plan[-1].end
    # a triangle of 1 mA on a 200 ps base in every sequence, 0.1 pC each; one more before the first and after
    # the last, which lie outside the window
    cell = [(0.0, 0.0)]
    for moment in [start - 0.5 * NS] + [sequence.start + 1 * NS for sequence in plan] + [end + 0.2 * NS]:
        cell += [(moment, 0.0), (moment + 100 * PS, -1e-3), (moment + 200 * PS, 0.0)]
    cell.append((dualrail.stop(), 0.0))
    # 10 uA throughout, 70 fC in each 7 ns sequence
    buffers = [(0.0, -10e-6), (dualrail.stop(), -10e-6)]
    times = sorted({round(moment, 15) for moment, _ in cell} | {0.0, start, end, dualrail.stop()})
    path = wrdata(tmp_path / "wave.txt", {"i(vpwr_and2)": cell, "i(vbuf_and2)": buffers}, times)
    found = dualrail.energies(Waveform.read(path), AND2, plan, VDD)
    assert found["dl_and2_x1_energy_fj"] == pytest.approx(0.1e-12 * VDD * 1e15, rel=1e-6)
    assert found["dl_and2_x1_energy_drivers_fj"] == pytest.approx((0.1e-12 + 10e-6 * 7 * NS) * VDD * 1e15, rel=1e-6)


def test_energy_without_the_buffers_current_fails(tmp_path):
    plan = dualrail.plans()["dl_and2_x1"]
    path = wrdata(tmp_path / "wave.txt", {"i(vpwr_and2)": [(0.0, -1e-6)]}, [step * NS for step in range(114)])
    with pytest.raises(MeasureError, match="no vector i\\(vbuf_and2\\)"):
        dualrail.energies(Waveform.read(path), AND2, plan, VDD)


# second method: a kit inverter on its own supply charges a plain capacitor once a cycle, so C VPWR^2

INVERTER = Device("kit_inv", "inv", (("A",), ("B",)), ("Y",), {"Y": "A & B"})
CAPACITOR_FF = 100


def test_capacitor_energy_through_the_bench(tmp_path):
    plan = dualrail.plans([INVERTER])[INVERTER.name]
    header = [f'.lib "{kit.tech("combined", "sky130.lib.spice")}" tt',
              f'.include "{kit.root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"}"',
              ".temp 25", f".param vdd={VDD}"]
    lines = ["inverter into a capacitor through the dualrail bench's input path"] + header + ["", "vpwr vpwr 0 {vdd}"]
    lines += dualrail.sources(INVERTER) + dualrail.inputs(INVERTER, plan)
    lines += dualrail.kit_circuit(INVERTER, [dualrail.Part("sky130_fd_sc_hd__inv_1", ("A",), "Y")])
    lines += [f"c_load {INVERTER.net('Y')} 0 {CAPACITOR_FF}f"] + dualrail.control([INVERTER])
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]

    found = dualrail.energies(Waveform.read(tmp_path / dualrail.WAVEFORM), INVERTER, plan, VDD)
    assert len(plan) == 4
    assert found["kit_inv_energy_fj"] == pytest.approx(CAPACITOR_FF * VDD ** 2, rel=0.1)
    assert found["kit_inv_energy_drivers_fj"] > found["kit_inv_energy_fj"]
