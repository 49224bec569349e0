import re
import subprocess
from pathlib import Path

import pytest

from waves import wrdata
from wisp_rail import kit
from wisp_rail.benches import powerdown
from wisp_rail.spice.measure import MeasureError, Waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "powerdown"
VDD = 1.8
US = 1e-6
START, END, STOP = powerdown.ramp_start(), powerdown.ramp_end(), powerdown.stop()
OURS, KIT = powerdown.DEVICES
SETUPS = ("down", "up", "mid")


def correct(vdd=VDD, current=-20e-12):
    """Breakpoints (s, V or A) of a run whose cells keep both outputs at 0 V and draw a steady current."""
    vectors = {name: [(0.0, 0.0)] for device in powerdown.DEVICES for name in powerdown.vectors(device)}
    falling = [(0.0, vdd), (START, vdd), (END, 0.0)]
    for device in powerdown.DEVICES:
        levels = {("down", "vpwr"): [(0.0, vdd)], ("down", "iso"): [(0.0, vdd)],
                  ("down", "vin"): falling, ("down", "a0"): falling,
                  ("up", "vpwr"): [(0.0, 0.0), (START, 0.0), (END, vdd)],
                  ("mid", "vpwr"): [(0.0, vdd)], ("mid", "iso"): [(0.0, vdd)],
                  ("mid", "a0"): [(0.0, vdd / 2)], ("mid", "a1"): [(0.0, vdd / 2)]}
        for (setup, pin), points in levels.items():
            vectors[f"v({device.net(setup, pin)})"] = points
        for setup in ("down", "up", "mid"):
            vectors[current_of(device, setup)] = [(0.0, current)]
    return vectors


def current_of(device, setup):
    return f"i(v_{device.net(setup, 'vpwr')})"


def output(device, setup, pin):
    return f"v({device.net(setup, pin)})"


def peak(moment, volts):
    return [(0.0, 0.0), (moment - 1 * US, 0.0), (moment, volts), (moment + 1 * US, 0.0)]


def write_wave(folder, vectors):
    """A wrdata file from breakpoints, every vector on the union of the times, a 1 us grid and the run's end."""
    grid = {round(index * 1e-6, 12) for index in range(int(STOP / 1e-6) + 1)}
    times = sorted({round(moment, 12) for points in vectors.values() for moment, _ in points} | grid | {STOP})
    return wrdata(Path(folder) / powerdown.WAVEFORM, vectors, times)


def figures(tmp_path, vectors, vdd=VDD):
    write_wave(tmp_path, vectors)
    return powerdown.measure(tmp_path, vdd)


# deck

def test_deck_is_the_generators():
    assert (ROOT / "benches" / "powerdown.sp").read_text() == powerdown.deck()


def test_deck_states_its_title_ramps_and_step():
    text = powerdown.deck()
    lines = text.splitlines()
    assert not lines[0].startswith(("*", "."))
    assert powerdown.COMMAND in lines[1]
    assert any(line.startswith("*") and "time step at most 100 ns" in line for line in lines)
    assert "tran 100n 310u 0 100n" in lines
    assert "echo max_step_ns = 100" in lines
    assert "echo ramp_us = 100" in lines
    assert ".param vdd=1.8" in lines
    assert text.count("pwl(0 {vdd} 10u {vdd} 110u 0)") == 2
    assert text.count("pwl(0 0 10u 0 110u {vdd})") == 2


def test_deck_holds_every_instance():
    lines = powerdown.deck().splitlines()
    for setup, iso in (("down", "down_iso"), ("up", "up_vpwr"), ("mid", "mid_iso")):
        assert (f"x{setup}_iso {setup}_a0 {setup}_a1 {iso} {setup}_y0 {setup}_y1 0 0 {setup}_vpwr {setup}_vpwr "
                "iso_spc_x1") in lines
        for rail in "01":
            assert (f"xkit_{setup}_iso{rail} kit_{setup}_a{rail} kit_{iso} 0 0 kit_{setup}_vpwr kit_{setup}_vpwr "
                    f"kit_{setup}_y{rail} sky130_fd_sc_hd__lpflow_inputiso0p_1") in lines
    for prefix in ("", "kit_"):
        for setup in ("down", "up"):
            assert (f"x{prefix}{setup}_drive0 0 0 0 {prefix}{setup}_vin {prefix}{setup}_vin {prefix}{setup}_a0 "
                    "sky130_fd_sc_hd__inv_1") in lines
            assert (f"x{prefix}{setup}_drive1 {prefix}{setup}_vin 0 0 {prefix}{setup}_vin {prefix}{setup}_vin "
                    f"{prefix}{setup}_a1 sky130_fd_sc_hd__inv_1") in lines
    assert sum(line.endswith(" iso_spc_x1") for line in lines) == 3
    assert sum(line.endswith(" sky130_fd_sc_hd__lpflow_inputiso0p_1") for line in lines) == 6
    assert sum(line.endswith(" sky130_fd_sc_hd__inv_1") for line in lines) == 8


def test_every_set_up_on_its_own_supply():
    sources = [line.split() for line in powerdown.deck().splitlines() if line.startswith("v_")]
    supplies = [fields for fields in sources if fields[0].endswith(("_vpwr", "_vin"))]
    assert len(supplies) == 10
    assert len({fields[1] for fields in supplies}) == 10
    wrdata = next(line for line in powerdown.deck().splitlines() if line.startswith("wrdata"))
    for device in powerdown.DEVICES:
        for setup in SETUPS:
            assert current_of(device, setup) in wrdata.split()


# a correct run

def test_post_of_a_correct_run(tmp_path, capsys, monkeypatch):
    write_wave(tmp_path, correct())
    code, printed = post(capsys, tmp_path, monkeypatch)
    assert code == 0
    values = {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}
    names = [f"{device}_{figure}" for device in ("iso_spc_x1", "kit_iso")
             for figure in ("down_out_pct", "static_na", "up_out_pct", "mid_static_na", "mid_out_pct")]
    assert sorted(values) == sorted(names)
    for name in names:
        assert values[name] == pytest.approx(0.02 if name.endswith("_na") else 0.0, abs=1e-6)


# the output bound of 10 % read back on both sides

@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("setup, name", [("down", "down_out_pct"), ("up", "up_out_pct"), ("mid", "mid_out_pct")])
@pytest.mark.parametrize("share", [0.099, 0.101])
def test_output_just_either_side_of_ten_percent(tmp_path, vdd, setup, name, share):
    vectors = correct(vdd)
    vectors[output(OURS, setup, "y0")] = peak(60 * US, share * vdd)
    found = figures(tmp_path, vectors, vdd)
    assert found[f"iso_spc_x1_{name}"] == pytest.approx(100 * share, abs=1e-6)
    assert (found[f"iso_spc_x1_{name}"] <= 10) is (share < 0.1)
    assert found[f"kit_iso_{name}"] == pytest.approx(0.0, abs=1e-6)


# the greatest output, in both orders and apart for ours and the kit's

@pytest.mark.parametrize("setup", SETUPS)
@pytest.mark.parametrize("ours, kits", [((0.12, 0.05), (0.03, 0.07)), ((0.05, 0.12), (0.07, 0.03))])
def test_greatest_output_in_either_rail(tmp_path, setup, ours, kits):
    vectors = correct()
    for device, volts in ((OURS, ours), (KIT, kits)):
        vectors[output(device, setup, "y0")] = peak(40 * US, volts[0])
        vectors[output(device, setup, "y1")] = peak(80 * US, volts[1])
    found = figures(tmp_path, vectors)
    name = "down_out_pct" if setup == "down" else f"{setup}_out_pct"
    assert found[f"iso_spc_x1_{name}"] == pytest.approx(100 * 0.12 / VDD, abs=1e-6)
    assert found[f"kit_iso_{name}"] == pytest.approx(100 * 0.07 / VDD, abs=1e-6)


def test_up_window_ends_ten_us_after_the_ramp(tmp_path):
    end = 120 * US
    vectors = correct()
    vectors[output(OURS, "up", "y0")] = peak(end - 2 * US, 0.1)
    vectors[output(OURS, "up", "y1")] = peak(end + 2 * US, 0.3)
    assert figures(tmp_path, vectors)["iso_spc_x1_up_out_pct"] == pytest.approx(100 * 0.1 / VDD, abs=1e-6)


# the static current: its sign, its average at the end, and ours apart from the kit's

@pytest.mark.parametrize("current, expected", [(-25e-12, 0.025), (25e-12, -0.025)])
def test_static_current_is_positive_when_the_source_delivers(tmp_path, current, expected):
    found = figures(tmp_path, correct(current=current))
    assert found["iso_spc_x1_static_na"] == pytest.approx(expected, abs=1e-9)
    assert found["iso_spc_x1_mid_static_na"] == pytest.approx(expected, abs=1e-9)


def test_static_current_is_the_mean_of_the_last_ten_us(tmp_path):
    vectors = correct()
    middle = STOP - 5 * US
    # a spike before the window, and a rise from 20 to 40 nA centred in it
    vectors[current_of(OURS, "down")] = [(0.0, -20e-9), (STOP - 12 * US, -20e-9), (STOP - 11 * US, -900e-9),
                                         (STOP - 10.5 * US, -20e-9), (middle - 1 * US, -20e-9),
                                         (middle + 1 * US, -40e-9)]
    vectors[current_of(KIT, "down")] = [(0.0, -7e-9)]
    vectors[current_of(KIT, "mid")] = [(0.0, -3e-9)]
    found = figures(tmp_path, vectors)
    assert found["iso_spc_x1_static_na"] == pytest.approx(30, abs=1e-6)
    assert found["kit_iso_static_na"] == pytest.approx(7, abs=1e-6)
    assert found["kit_iso_mid_static_na"] == pytest.approx(3, abs=1e-6)
    assert found["iso_spc_x1_mid_static_na"] == pytest.approx(0.02, abs=1e-6)


# the static current against a hand estimate and a second simulation

# full supply across one off device of 1 um at tt
NFET_LVT_PER_UM = 4.7e-12
PFET_PER_UM = 0.28e-9
SECOND = """* iso_spc_x1 with its inputs' domain at 0 V, operating point
.lib "{models}" tt
.include "{netlist}"
.temp 25
v_vpwr vpwr 0 1.8
v_iso iso 0 1.8
xdut 0 0 iso y0 y1 0 0 vpwr vpwr iso_spc_x1
.control
op
print i(v_vpwr)
.endc
.end
"""


LEAKAGE = """* off pfet_01v8 leakage by width
.lib "{models}" tt
.temp 25
v_s s 0 1.8
v_d d 0 0
xwide d s s s sky130_fd_pr__pfet_01v8 w=1 l=0.15
v_narrow_d narrow 0 0
xnarrow narrow s s s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.control
op
print i(v_d) i(v_narrow_d)
.endc
.end
"""


def operating_point(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(i\(\w+\)) = (\S+)", result.stdout, re.M)}


def test_narrow_pfet_leaks_less_per_um(tmp_path):
    # why the hand estimate below misses: the 1 um figure holds at 1 um only
    currents = operating_point(tmp_path, LEAKAGE.format(models=kit.tech("combined", "sky130.lib.spice")))
    wide, narrow = currents["i(v_d)"], currents["i(v_narrow_d)"] / 0.42
    assert wide == pytest.approx(PFET_PER_UM, rel=0.05)
    assert narrow < wide / 5


def tail_current():
    """Static current of the schematic run of the bench at tt, from the last 12 us of its hold."""
    waveform = Waveform.read(CASES / "tt_down_tail.txt")
    assert waveform.time[-1] == pytest.approx(STOP, abs=1e-9)
    return powerdown.static(waveform, "v_down_vpwr")


@pytest.mark.xfail(strict=True, reason="the per-um leakage is that of 1 um devices; pfet_01v8 leaks about ten times "
                                       "less per um at 0.42 um, so the estimate lies 3.8 times over the run")
def test_static_current_at_tt_against_a_hand_estimate():
    # each stack of two off devices counted as nothing, then as one device of its width
    iso_inverter = 0.42 * PFET_PER_UM
    nand_stacks = 2 * 0.52 * NFET_LVT_PER_UM
    nor_stacks = 2 * 0.675 * PFET_PER_UM
    least, most = iso_inverter, iso_inverter + nand_stacks + nor_stacks
    assert least * 1e9 == pytest.approx(0.1176, abs=1e-4)
    assert most * 1e9 == pytest.approx(0.5005, abs=1e-4)

    simulated = tail_current()
    assert simulated * 1e9 == pytest.approx(0.0308, abs=1e-4)
    assert least <= simulated <= most, (f"simulated {simulated * 1e9:.4f} nA, "
                                        f"hand estimate {least * 1e9:.4f} to {most * 1e9:.4f} nA")


def test_static_current_at_tt_against_an_operating_point(tmp_path):
    # the inputs sit at 0 V, where the bench's inverters leave them once their supply is gone
    currents = operating_point(tmp_path, SECOND.format(models=kit.tech("combined", "sky130.lib.spice"),
                                                       netlist=ROOT / "cells" / "iso_spc_x1.spice"))
    assert tail_current() == pytest.approx(-currents["i(v_vpwr)"], rel=0.05)


# the post-processor as signoff runs it

def post(capsys, folder, monkeypatch, vdd="1.8"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = powerdown.main(["post"])
    return code, capsys.readouterr()


def stop_early(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_vector(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index(current_of(KIT, "mid"))
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")


def short_row(path):
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(""),
    drop_vector,
    garble,
    short_row,
    stop_early,
], ids=["missing file", "empty file", "missing vector", "garbled line", "short row", "stopped early"])
def test_post_fails_on_a_broken_waveform(tmp_path, capsys, monkeypatch, spoil):
    spoil(write_wave(tmp_path, correct()))
    code, printed = post(capsys, tmp_path, monkeypatch)
    assert code != 0
    assert printed.out == ""
    assert "powerdown:" in printed.err


def test_a_run_that_stops_just_short_fails(tmp_path):
    vectors = correct()
    path = write_wave(tmp_path, vectors)
    rows = path.read_text().splitlines()
    last = rows[-1].split()
    last[0] = f"{STOP * 0.998:.12e}"
    path.write_text("\n".join(rows[:-1] + [" ".join(last)]) + "\n")
    with pytest.raises(MeasureError, match="ends at"):
        powerdown.measure(tmp_path, VDD)


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "1.6"])
def test_post_fails_without_the_corners_supply(tmp_path, capsys, monkeypatch, vdd):
    write_wave(tmp_path, correct())
    code, printed = post(capsys, tmp_path, monkeypatch, vdd)
    assert code != 0
    assert printed.out == ""


def mend(device, setup, pin, points):
    def change(vectors):
        vectors[f"v({device.net(setup, pin)})"] = points
    return change


@pytest.mark.parametrize("change", [
    mend(OURS, "down", "vpwr", [(0.0, VDD), (200 * US, VDD), (201 * US, 0.97 * VDD)]),
    mend(KIT, "down", "iso", [(0.0, VDD), (50 * US, VDD), (51 * US, 0.0)]),
    mend(OURS, "down", "vin", [(0.0, VDD), (START, VDD), (END, 0.05 * VDD)]),
    mend(KIT, "down", "vin", [(0.0, 0.9 * VDD), (START, 0.9 * VDD), (END, 0.0)]),
    mend(OURS, "up", "vpwr", [(0.0, 0.0), (START, 0.0), (END, 0.95 * VDD)]),
    mend(KIT, "up", "vpwr", [(0.0, 0.1), (START, 0.1), (END, VDD)]),
    mend(OURS, "mid", "vpwr", [(0.0, 0.98 * VDD)]),
    mend(KIT, "mid", "a1", [(0.0, 0.45 * VDD)]),
], ids=["down vpwr sags", "kit sleep drops", "input domain stays up", "input domain starts low",
        "up vpwr short", "kit up vpwr not off", "mid vpwr low", "kit mid input off half"])
def test_a_supply_off_its_level_fails(tmp_path, change):
    vectors = correct()
    change(vectors)
    write_wave(tmp_path, vectors)
    with pytest.raises(MeasureError, match="should be at"):
        powerdown.measure(tmp_path, VDD)


@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_supply_tolerance_at_its_edge(tmp_path, share, fails):
    vectors = correct()
    vectors[f"v({OURS.net('down', 'vpwr')})"] = [(0.0, VDD), (200 * US, VDD), (201 * US, (1 - share) * VDD)]
    write_wave(tmp_path, vectors)
    if fails:
        with pytest.raises(MeasureError, match="should be at"):
            powerdown.measure(tmp_path, VDD)
    else:
        powerdown.measure(tmp_path, VDD)


def test_window_outside_the_run_fails(tmp_path):
    waveform = Waveform.read(write_wave(tmp_path, correct()))
    with pytest.raises(MeasureError, match="outside the run"):
        powerdown.greatest(waveform, [output(OURS, "down", "y0")], 0.0, STOP + 1 * US)
    with pytest.raises(MeasureError, match="no output voltage"):
        powerdown.greatest(waveform, [], 0.0, STOP)
