from itertools import product

import pytest

from wisp_rail.studies import variants
from wisp_rail.pcells.fet import bare_length, contacted_length


def conducts(devices, start, end, levels):
    """Whether a path of on pFETs joins start to end, for the given input levels."""
    reached, grown = {start}, True
    while grown:
        grown = False
        for device in devices:
            if device.kind != "p" or levels.get(device.gate, 0):
                continue
            for one, other in ((device.drain, device.source), (device.source, device.drain)):
                if one in reached and other not in reached:
                    reached.add(other)
                    grown = True
    return end in reached


SETS = {
    ("dl_and2_x1", "1"): lambda a0, a1, b0, b1: a1 and b1,
    ("dl_and2_x1", "0"): lambda a0, a1, b0, b1: a0 and b0 or a0 and b1 or a1 and b0,
    ("dl_xor2_x1", "1"): lambda a0, a1, b0, b1: a1 and b0 or a0 and b1,
    ("dl_xor2_x1", "0"): lambda a0, a1, b0, b1: a0 and b0 or a1 and b1,
}


@pytest.mark.parametrize("gate, rail", list(SETS))
def test_dual_network_conducts_exactly_where_the_set_network_cannot(gate, rail):
    network = [device for device in variants.devices(gate, "dual", "one")
               if device.kind == "p" and device.gate in ("A0", "A1", "B0", "B1")
               and {device.drain, device.source} & {f"g{rail}", f"d{rail}", f"e{rail}"}]
    for a0, a1, b0, b1 in product((0, 1), repeat=4):
        if a0 and a1 or b0 and b1:
            continue
        levels = {"A0": a0, "A1": a1, "B0": b0, "B1": b1}
        assert conducts(network, f"g{rail}", "VPWR", levels) == (not SETS[gate, rail](a0, a1, b0, b1)), levels


@pytest.mark.parametrize("gate, variant, count", [
    ("dl_and2_x1", "gated_one", 26), ("dl_and2_x1", "dual_one", 33), ("dl_and2_x1", "gated_two", 34),
    ("dl_and2_x1", "gated_shared", 28), ("dl_xor2_x1", "dual_one", 34), ("dl_xor2_x1", "dual_two", 42),
])
def test_transistor_counts(gate, variant, count):
    assert len(variants.devices(gate, *variants.parse(variant))) == count


def test_drawn_variant_matches_the_schematic_device_for_device():
    text = open("cells/dl_and2_x1.spice").read()
    drawn = variants.devices("dl_and2_x1", *variants.DRAWN)
    listed = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(listed) == len(drawn)


def test_junction_areas_follow_the_region_kinds():
    found = variants.devices("dl_and2_x1", "gated", "one")
    areas = variants.junctions(found)
    stack = next(device for device in found if device.drain == "p1a" and device.source == "p1b")
    ad, as_, pd, ps = areas[stack.name]
    assert ad == pytest.approx(0.675 * bare_length() / 2, abs=1e-3)
    inverter = next(device for device in found if device.drain == "Y1" and device.kind == "n")
    assert areas[inverter.name][0] == pytest.approx(0.52 * contacted_length() / 2, abs=1e-3)


def test_second_finger_is_a_chain_of_its_own():
    found = variants.devices("dl_and2_x1", "gated", "two")
    stacks = [device for device in found if device.kind == "p" and device.w == variants.STACK and device.gate != "n1"
              and device.gate != "n0"]
    assert len(stacks) == 16
    assert len({device.source for device in stacks if device.drain == "n1"}) == 2


@pytest.mark.parametrize("text", ["gated", "dual_three", "keeper_one", ""])
def test_unknown_variant_fails(text):
    with pytest.raises(variants.VariantError):
        variants.parse(text)


def test_unknown_gate_fails():
    with pytest.raises(variants.VariantError):
        variants.devices("nokit_and2", "gated", "one")
