from pathlib import Path

import pytest

from waves import wrdata
from wisp_rail.benches import dualrail, fourphase
from wisp_rail.spice.measure import MeasureError, Waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
RAMP = 100e-12
PS = 1e-12
C2 = dualrail.DEVICES[0]
AND2 = dualrail.DEVICES[1]


def write_wave(path, vectors, vdd=VDD):
    """A wrdata file from breakpoints (s, V) per vector, every vector on the union of the times."""
    vectors = {"v(vpwr)": [(0.0, vdd)]} | vectors
    # to the femtosecond, so that sums of ramps that meet give one row
    times = sorted({round(moment, 15) for points in vectors.values() for moment, _ in points})
    return wrdata(path, vectors, times)


def read_pwl(path):
    vectors = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, numbers = line.split(":")
        values = [float(word) for word in numbers.split()]
        vectors[name] = [(moment * 1e-9, volts) for moment, volts in zip(values[::2], values[1::2])]
    return vectors


def pulse(rise, fall, vdd=VDD):
    """A rail that starts its rising ramp at rise and its falling ramp at fall."""
    return [(rise, 0.0), (rise + RAMP, vdd), (fall, vdd), (fall + RAMP, 0.0)]


def ideal(device, plan, set_delays=None, return_delays=None, vdd=VDD):
    """Breakpoints of a correct cell: the set rail's 50 % crossing a given time after the last input's."""
    vectors = {f"v({device.net(pin)})": [(0.0, 0.0)] for pin in device.inputs + device.outputs}
    for index, sequence in enumerate(plan):
        for pin in sequence.arrivals:
            vectors[f"v({device.net(pin)})"] += pulse(*sequence.ramp(pin), vdd)
        arrived = max(sequence.ramp(pin)[0] for pin in sequence.arrivals) + RAMP / 2
        returned = max(sequence.ramp(pin)[1] for pin in sequence.arrivals) + RAMP / 2
        set_delay = set_delays[index] if set_delays else 100 * PS
        return_delay = return_delays[index] if return_delays else 100 * PS
        vectors[f"v({device.net(sequence.rail)})"] += pulse(arrived + set_delay - RAMP / 2,
                                                            returned + return_delay - RAMP / 2, vdd)
    end = dualrail.stop()
    return {name: points + [(end, 0.0)] for name, points in vectors.items()}


def bench_wave(path, change=None, vdd=VDD, devices=None):
    vectors = {}
    plans = dualrail.plans()
    for device in devices or dualrail.DEVICES:
        vectors |= ideal(device, plans[device.name], vdd=vdd)
        vectors |= {current: [(0.0, 0.0)] for current in dualrail.currents(device)}
    if change:
        change(vectors)
    return write_wave(path / dualrail.WAVEFORM, vectors, vdd)


def one(tmp_path, vectors):
    return Waveform.read(write_wave(tmp_path / "wave.txt", vectors))


def first_c2(tmp_path, output):
    """The first c2_x1 sequence with its inputs as planned and the given Y."""
    sequence = dualrail.plans()["c2_x1"][0]
    vectors = {f"v({C2.net(pin)})": [(0.0, 0.0)] + pulse(*sequence.ramp(pin)) + [(sequence.end, 0.0)]
               for pin in C2.inputs}
    vectors["v(c2_y)"] = [(0.0, 0.0)] + output + [(sequence.end, 0.0)]
    return one(tmp_path, vectors), sequence


def last_arrival(sequence):
    return max(sequence.ramp(pin)[0] for pin in sequence.arrivals) + RAMP / 2


def last_return(sequence):
    return max(sequence.ramp(pin)[1] for pin in sequence.arrivals) + RAMP / 2


# deck

def test_deck_is_the_generators():
    assert (ROOT / "benches" / "dualrail.sp").read_text() == dualrail.deck()


def test_deck_states_its_slew_and_step():
    lines = dualrail.deck().splitlines()
    assert not lines[0].startswith(("*", "."))
    assert dualrail.COMMAND in lines[1]
    assert f"tran {dualrail.MAX_STEP_PS}p " in dualrail.deck()
    assert f"echo input_ramp_ps = {dualrail.RAMP_PS}" in lines
    assert f"echo max_step_ps = {dualrail.MAX_STEP_PS}" in lines


def test_every_codeword_and_order():
    plans = dualrail.plans()
    assert len(plans["c2_x1"]) == 4
    assert {(sequence.arrivals, sequence.returns) for sequence in plans["c2_x1"]} == {
        (("A", "B"), ("A", "B")), (("A", "B"), ("B", "A")), (("B", "A"), ("A", "B")), (("B", "A"), ("B", "A"))}
    for name in ("dl_and2_x1", "dl_xor2_x1", "kit_and2_or2", "kit_dims_and2"):
        plan = plans[name]
        assert len(plan) == 16
        assert len({(sequence.arrivals, sequence.returns) for sequence in plan}) == 16
        assert len({frozenset(sequence.arrivals) for sequence in plan}) == 4
    rails = {frozenset(sequence.arrivals): sequence.rail for sequence in plans["dl_and2_x1"]}
    assert rails == {frozenset(("A0", "B0")): "Y0", frozenset(("A0", "B1")): "Y0",
                     frozenset(("A1", "B0")): "Y0", frozenset(("A1", "B1")): "Y1"}
    assert [(one.arrivals, one.returns, one.rail) for one in plans["kit_dims_and2"]] == [
        (one.arrivals, one.returns, one.rail) for one in plans["dl_and2_x1"]]
    rails = {frozenset(sequence.arrivals): sequence.rail for sequence in plans["dl_xor2_x1"]}
    assert rails == {frozenset(("A0", "B0")): "Y0", frozenset(("A0", "B1")): "Y1",
                     frozenset(("A1", "B0")): "Y1", frozenset(("A1", "B1")): "Y0"}


def lines_of(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_every_circuit_on_its_own_supply():
    text = dualrail.deck()
    for device in dualrail.DEVICES:
        own, drivers = dualrail.own(device), dualrail.drivers(device)
        assert lines_of(text, f"{own} ") == [[own, own, "0", "{vdd}"]]
        assert lines_of(text, f"{drivers} ") == [[drivers, drivers, "0", "{vdd}"]]
        buffers = lines_of(text, f"xbuf_{device.prefix}_")
        assert len(buffers) == len(device.inputs)
        assert all(words[2:6] == ["0", "0", drivers, drivers] for words in buffers)
        loads = lines_of(text, f"xload_{device.prefix}_")
        assert len(loads) == dualrail.LOADS * len(device.outputs)
        assert all(words[2:6] == ["0", "0", "vpwr", "vpwr"] and words[-1] == dualrail.LOAD for words in loads)
        assert f"i({own})" in text and f"i({drivers})" in text
    assert lines_of(text, "xand2 ")[0][-5:] == ["0", "0", "vpwr_and2", "vpwr_and2", "dl_and2_x1"]
    assert all(words[-6:-2] == ["0", "0", "vpwr_kit", "vpwr_kit"] for words in lines_of(text, "xkit_y"))


def test_dims_and_from_kit_cells():
    text = dualrail.deck()
    found = {words[0]: words for words in lines_of(text, "xdims_")}
    # A1 B1 drives Y1 directly, A0 B0, A0 B1 and A1 B0 meet in the or3_1 of Y0; each maj3_1 holds through C
    majority = "sky130_fd_sc_hd__maj3_1"
    assert found["xdims_y1"] == ["xdims_y1", "dims_a1", "dims_b1", "dims_y1", "0", "0", "vpwr_dims", "vpwr_dims",
                                 "dims_y1", majority]
    for name, first, second in (("m00", "a0", "b0"), ("m01", "a0", "b1"), ("m10", "a1", "b0")):
        assert found[f"xdims_{name}"] == [f"xdims_{name}", f"dims_{first}", f"dims_{second}", f"dims_{name}", "0", "0",
                                          "vpwr_dims", "vpwr_dims", f"dims_{name}", majority]
    assert found["xdims_y0"] == ["xdims_y0", "dims_m00", "dims_m01", "dims_m10", "0", "0", "vpwr_dims", "vpwr_dims",
                                 "dims_y0", "sky130_fd_sc_hd__or3_1"]
    assert len(found) == 5


def test_deck_of_some_devices_by_hand():
    header = ['.include "models.spice"', ".param vdd=1.6"]
    text = dualrail.deck([AND2], header=header)
    lines = text.splitlines()
    assert lines[0].startswith("dualrail: dl_and2_x1,")
    assert header[0] in lines and header[1] in lines
    assert ".lib" not in text and "sky130_fd_sc_hd.spice" not in text
    assert not any(line.startswith(("xc2", "xkit", "xdims", "xxor2")) for line in lines)
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert "v(c2_y)" not in wrdata and "i(vpwr_and2)" in wrdata and "i(vpwr_kit)" not in wrdata


def test_same_loads():
    text = dualrail.deck(same_loads=True)
    # one input of each copy is on the output, the others are held at 0
    assert lines_of(text, "xload_c2_y_1 ") == [["xload_c2_y_1", "c2_y", "0", "c2_y_load1_y", "0", "0", "vpwr", "vpwr",
                                                "c2_x1"]]
    assert lines_of(text, "xload_and2_y1_4 ") == [["xload_and2_y1_4", "and2_y1", "0", "0", "0", "and2_y1_load4_y0",
                                                   "and2_y1_load4_y1", "0", "0", "vpwr", "vpwr", "dl_and2_x1"]]
    assert len([words for words in lines_of(text, "xload_xor2_") if words[-1] == "dl_xor2_x1"]) == 2 * dualrail.LOADS
    assert all(words[-1] == dualrail.LOAD for words in lines_of(text, "xload_kit_") + lines_of(text, "xload_dims_"))
    assert lines_of(dualrail.deck(), "xload_c2_y_1 ")[0][-1] == dualrail.LOAD


# early and late at their edges

@pytest.mark.parametrize("offset, early", [(-1 * PS, True), (1 * PS, False)])
def test_early_at_the_last_input(tmp_path, offset, early):
    sequence = dualrail.plans()["c2_x1"][0]
    # Y's 10 % crossing lies 10 ps into its ramp
    rise = last_arrival(sequence) + offset - 0.1 * RAMP
    waveform, _ = first_c2(tmp_path, pulse(rise, last_return(sequence) + 50 * PS))
    assert fourphase.judge(waveform, C2, sequence, VDD).early is early


@pytest.mark.parametrize("offset, late", [(-1 * PS, True), (1 * PS, False)])
def test_late_at_the_last_input(tmp_path, offset, late):
    sequence = dualrail.plans()["c2_x1"][0]
    # Y's 90 % crossing lies 10 ps into its falling ramp
    fall = last_return(sequence) + offset - 0.1 * RAMP
    waveform, _ = first_c2(tmp_path, pulse(last_arrival(sequence) + 50 * PS, fall))
    assert fourphase.judge(waveform, C2, sequence, VDD).late is late


@pytest.mark.parametrize("share, count", [(0.5 - 1e-3, 0), (0.5 + 1e-3, 3)])
def test_rails11_at_half_vpwr(share, count):
    level = share * VDD
    columns = {
        "time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9],
        "v(and2_y0)": [0.0, VDD, VDD, VDD, VDD, 0.0],
        "v(and2_y1)": [0.0, 0.0, level, level, level, 0.0],
    }
    assert fourphase.both_high(Waveform(columns), AND2, VDD) == count


# worst delays

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_greatest_in_any_order(values):
    assert fourphase.greatest(values, "delay") == 3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_greatest_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        fourphase.greatest(values, "delay")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delays_in_both_orders(tmp_path, order):
    plan = dualrail.plans()["c2_x1"]
    sets = [120 * PS, 310 * PS, 150 * PS, 90 * PS][::order]
    returns = [200 * PS, 140 * PS, 260 * PS, 180 * PS][::order]
    waveform = one(tmp_path, ideal(C2, plan, sets, returns))
    found, _ = fourphase.figures(waveform, C2, plan, VDD)
    assert found["c2_x1_set_ps"] == pytest.approx(310, abs=0.01)
    assert found["c2_x1_return_ps"] == pytest.approx(260, abs=0.01)
    assert found["c2_x1_cycle_ps"] == pytest.approx(570, abs=0.01)
    assert found["c2_x1_early"] == found["c2_x1_late"] == 0


# the early figure against a waveform placed by hand

def test_hand_placed_c2(tmp_path):
    waveform = Waveform.read(write_wave(tmp_path / "wave.txt", read_pwl(CASES / "dualrail_c2_hand.pwl")))
    found, _ = fourphase.figures(waveform, C2, dualrail.plans()["c2_x1"], VDD)
    # counted from the file's breakpoints: early in the second and fourth, late in the third
    assert found["c2_x1_early"] == 2
    assert found["c2_x1_late"] == 1
    assert found["c2_x1_set_ps"] == pytest.approx(150, abs=0.01)
    assert found["c2_x1_return_ps"] == pytest.approx(150, abs=0.01)


# missing crossings

def test_output_that_never_reaches_its_codeword(tmp_path):
    sequence = dualrail.plans()["c2_x1"][0]
    waveform, _ = first_c2(tmp_path, [(sequence.start, 0.0)])
    with pytest.raises(MeasureError, match="no output leaves the spacer"):
        fourphase.judge(waveform, C2, sequence, VDD)


def test_output_that_stops_short_of_its_rail(tmp_path):
    sequence = dualrail.plans()["c2_x1"][0]
    rise = last_arrival(sequence)
    waveform, _ = first_c2(tmp_path, pulse(rise, last_return(sequence), 0.85 * VDD))
    with pytest.raises(MeasureError, match="never reaches its codeword"):
        fourphase.judge(waveform, C2, sequence, VDD)


def test_output_that_never_returns(tmp_path):
    sequence = dualrail.plans()["c2_x1"][0]
    waveform, _ = first_c2(tmp_path, [(last_arrival(sequence), 0.0), (last_arrival(sequence) + RAMP, VDD),
                                      (sequence.end, VDD)])
    with pytest.raises(MeasureError, match="never returns"):
        fourphase.judge(waveform, C2, sequence, VDD)


def test_input_that_never_arrives(tmp_path):
    sequence = dualrail.plans()["c2_x1"][0]
    waveform = one(tmp_path, {"v(c2_a)": [(0.0, 0.0), (sequence.end, 0.0)],
                              "v(c2_b)": [(0.0, 0.0)] + pulse(*sequence.ramp("B")) + [(sequence.end, 0.0)],
                              "v(c2_y)": [(0.0, 0.0)] + pulse(last_arrival(sequence), last_return(sequence))
                              + [(sequence.end, 0.0)]})
    with pytest.raises(MeasureError, match="c2_a does not rise"):
        fourphase.judge(waveform, C2, sequence, VDD)


# the post-processor as signoff runs it

def post(capsys, folder, monkeypatch, vdd="1.8"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = dualrail.main(["post"])
    return code, capsys.readouterr()


def test_post_of_correct_cells(tmp_path, capsys, monkeypatch):
    bench_wave(tmp_path)
    code, printed = post(capsys, tmp_path, monkeypatch)
    assert code == 0
    values = dict(line.split(" = ") for line in printed.out.splitlines())
    for device in dualrail.DEVICES:
        assert values[f"{device.name}_early"] == "0"
        assert values[f"{device.name}_late"] == "0"
        assert float(values[f"{device.name}_set_ps"]) == pytest.approx(100, abs=0.1)
        assert float(values[f"{device.name}_cycle_ps"]) == pytest.approx(200, abs=0.1)
        assert (f"{device.name}_rails11" in values) == (device.name != "c2_x1")
        assert float(values[f"{device.name}_energy_fj"]) == float(values[f"{device.name}_energy_drivers_fj"]) == 0
    # 20 % to 80 % of a 100 ps straight ramp
    assert float(values["input_slew_ps"]) == pytest.approx(60, abs=0.1)


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def short_row(path):
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(""),
    garble,
    short_row,
    truncate,
])
def test_post_fails_on_a_broken_waveform(tmp_path, capsys, monkeypatch, spoil):
    spoil(bench_wave(tmp_path))
    code, printed = post(capsys, tmp_path, monkeypatch)
    assert code != 0
    assert printed.out == ""
    assert "dualrail:" in printed.err


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "1.6"])
def test_post_fails_without_the_corners_supply(tmp_path, capsys, monkeypatch, vdd):
    bench_wave(tmp_path)
    code, printed = post(capsys, tmp_path, monkeypatch, vdd)
    assert code != 0
    assert printed.out == ""


def test_post_fails_without_a_supply_current(tmp_path, capsys, monkeypatch):
    def unmeasured(vectors):
        del vectors["i(vbuf_dims)"]

    bench_wave(tmp_path, unmeasured)
    code, printed = post(capsys, tmp_path, monkeypatch)
    assert code != 0
    assert printed.out == ""
    assert "i(vbuf_dims)" in printed.err


def test_measure_judges_only_the_devices_given(tmp_path):
    def stuck(vectors):
        vectors["v(xor2_y1)"] = [(0.0, 0.0), (dualrail.stop(), 0.0)]

    bench_wave(tmp_path, stuck)
    found = dualrail.measure(tmp_path, VDD, [AND2, dualrail.DEVICES[4]])
    assert {name.rsplit("_", 1)[0] for name in found} >= {"dl_and2_x1", "kit_dims_and2_energy"}
    assert not any(name.startswith(("c2_x1", "dl_xor2_x1", "kit_and2_or2")) for name in found)
    with pytest.raises(MeasureError, match="dl_xor2_x1"):
        dualrail.measure(tmp_path, VDD)


def test_measure_of_devices_not_in_the_run_fails(tmp_path):
    bench_wave(tmp_path, devices=[C2])
    with pytest.raises(MeasureError, match="no vector"):
        dualrail.measure(tmp_path, VDD, [AND2])


def test_post_fails_where_a_rail_never_rises(tmp_path, capsys, monkeypatch):
    def stuck(vectors):
        vectors["v(xor2_y1)"] = [(0.0, 0.0), (dualrail.stop(), 0.0)]

    bench_wave(tmp_path, stuck)
    code, printed = post(capsys, tmp_path, monkeypatch)
    assert code != 0
    assert printed.out == ""
    assert "dl_xor2_x1" in printed.err
