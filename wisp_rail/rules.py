"""SKY130 layout rules used by the PCells and the slice frame.

Values are in um, transcribed from the kit's KLayout decks (libs.tech/klayout/drc)
and Magic's tech file (libs.tech/magic/sky130A.tech, style drc(full)).
"""

from dataclasses import dataclass

GRID = 0.005

MR_DECK = "sky130A_mr.drc"
FULL_DECK = "sky130A.lydrc"
DECKS = (MR_DECK, FULL_DECK)


@dataclass(frozen=True)
class Rule:
    value: float
    klayout: str
    magic: str
    deck: str = MR_DECK
    note: str = ""
    unit: str = "um"


class RuleError(ValueError):
    pass


def on_grid(value, grid=GRID):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def check(table):
    """Refuse an entry whose value is off the grid or whose deck names are missing."""
    for name, rule in table.items():
        if not isinstance(rule, Rule):
            raise RuleError(f"{name}: not a Rule")
        if not isinstance(rule.value, (int, float)) or rule.value <= 0:
            raise RuleError(f"{name}: value {rule.value!r} is not a positive length")
        if rule.unit not in ("um", "um2"):
            raise RuleError(f"{name}: unknown unit {rule.unit!r}")
        if rule.unit == "um" and not on_grid(rule.value):
            raise RuleError(f"{name}: {rule.value} um is off the {GRID} um grid")
        for field in ("klayout", "magic"):
            text = getattr(rule, field)
            if not isinstance(text, str) or not text.strip():
                raise RuleError(f"{name}: no {field} rule name")
        if rule.deck not in DECKS:
            raise RuleError(f"{name}: unknown KLayout deck {rule.deck!r}")
    return table


R = Rule
FULL = FULL_DECK

RULES = check({
    # grid
    "grid": R(0.005, "x.1b", "gridlimit 5", note="offgrid vertices; Magic's GDS input grid"),

    # diff and tap
    "diff.width": R(0.15, "difftap.1_a", "diff/tap.1"),
    "tap.width": R(0.15, "difftap.1_c", "diff/tap.1"),
    "diff.space": R(0.27, "difftap.3", "diff/tap.3"),
    "diff.gate_width": R(0.42, "difftap.2", "diff/tap.2", FULL,
                         "outside areaid.sc; the lvt nFET model has no bin below 0.42 um either"),
    "nwell.pdiff_enclosure": R(0.18, "difftap.8", "diff/tap.8", FULL),
    "nwell.ndiff_space": R(0.34, "difftap.9", "diff/tap.9", FULL),
    "nwell.ntap_enclosure": R(0.18, "difftap.10", "diff/tap.10", FULL),
    "nwell.ptap_space": R(0.13, "difftap.11", "diff/tap.11", FULL),

    # poly
    "poly.width": R(0.15, "poly.1a", "poly.1a"),
    "poly.space": R(0.21, "poly.2", "poly.2"),
    "poly.diff_space": R(0.075, "poly.4", "poly.4", FULL),
    "poly.tap_space": R(0.055, "poly.5", "poly.5", FULL),
    "poly.sd_extension": R(0.25, "poly.7", "poly.7", FULL),
    "poly.endcap": R(0.13, "poly.8", "poly.8", FULL),

    # licon
    "licon.size": R(0.17, "licon.3", "licon.1", note="the KLayout deck calls the width rule licon.3"),
    "licon.space": R(0.17, "licon.2", "licon.2"),
    "licon.diff_enclosure": R(0.04, "licon.5", "licon.5a", FULL),
    "licon.diff_enclosure_one_way": R(0.06, "licon.5", "licon.5c", FULL,
                                      "the KLayout deck checks 0.04 um on every side; Magic's 0.06 um in one direction is taken"),
    "licon.poly_enclosure": R(0.05, "licon.8", "licon.8", FULL),
    "licon.poly_enclosure_one_way": R(0.08, "licon.8a", "licon.8a", FULL),
    "licon.gate_space": R(0.055, "licon.11", "licon.11", FULL),
    "licon.poly_to_diff": R(0.19, "licon.14", "licon.14", FULL),
    "licon.poly_to_pdiff": R(0.235, "licon.14", "licon.9 + psdm.5a", FULL,
                             "the KLayout deck has 0.19 um to any diffusion; Magic's 0.235 um to p+ diffusion is taken"),
    "licon.npc_space": R(0.09, "licon.4", "NPC: and-not diffcutarea",
                         note="Magic cuts NPC away from diffusion contacts in its own GDS output"),

    # npc
    "npc.width": R(0.27, "npc.1", "NPC: bridge 270 270", note="Magic merges NPC itself in its GDS output"),
    "npc.space": R(0.27, "npc.2", "NPC: bridge 270 270", note="Magic merges NPC itself in its GDS output"),
    "npc.poly_licon_enclosure": R(0.10, "licon.15", "NPC: grow 100", FULL,
                                  "Magic grows NPC by 0.1 um around each poly contact in its GDS output"),
    "npc.gate_space": R(0.09, "npc.4", "NPC: grow 100", FULL,
                        "Magic grows NPC from the contact, so licon.14 minus the grow keeps it 0.09 um off the gate"),

    # li1
    "li1.width": R(0.17, "li.1", "li.1"),
    "li1.space": R(0.17, "li.3", "li.3"),
    "li1.licon_enclosure_one_way": R(0.08, "li.5", "li.5"),
    "li1.area": R(0.0561, "li.6", "li.6", unit="um2"),

    # mcon
    "mcon.size": R(0.17, "ct.1_a", "mcon.1"),
    "mcon.space": R(0.19, "ct.2", "mcon.2"),
    "met1.mcon_enclosure": R(0.03, "791_m1.4", "met1.4"),
    "met1.mcon_enclosure_one_way": R(0.06, "m1.5", "met1.5"),

    # met1
    "met1.width": R(0.14, "m1.1", "met1.1"),
    "met1.space": R(0.14, "m1.2", "met1.2"),
    "met1.area": R(0.083, "m1.6", "met1.6", unit="um2"),

    # via
    "via.size": R(0.15, "via.1a_a", "via.1a + 2 * via.4a", note="Magic's via1 type includes the metal1 enclosure"),
    "via.space": R(0.17, "via.2", "via.2 - 2 * via.4a"),
    "met1.via_enclosure": R(0.055, "via.4a", "via.1a + 2 * via.4a"),
    "met1.via_enclosure_one_way": R(0.085, "via.5a", "via.5a - via.4a"),
    "met2.via_enclosure": R(0.055, "m2.4", "via.1a + 2 * via.4a",
                            note="Magic's via1 type carries the same enclosure on both metals"),
    "met2.via_enclosure_one_way": R(0.085, "m2.5", "met2.5 - met2.4"),

    # met2
    "met2.width": R(0.14, "m2.1", "met2.1"),
    "met2.space": R(0.14, "m2.2", "met2.2"),
    "met2.area": R(0.0676, "m2.6", "met2.6", unit="um2"),

    # via2
    "via2.size": R(0.20, "via2.1a_a", "via2.1a + 2 * via2.4"),
    "via2.space": R(0.20, "via2.2", "via2.2 - 2 * via2.4"),
    "met2.via2_enclosure": R(0.04, "via2.4", "via2.1a + 2 * via2.4"),
    "met2.via2_enclosure_one_way": R(0.085, "via2.5", "via2.4a - via2.4"),
    "met3.via2_enclosure": R(0.065, "m3.4", "met3.4"),

    # met3
    "met3.width": R(0.30, "m3.1", "met3.1"),
    "met3.space": R(0.30, "m3.2", "met3.2"),
    "met3.area": R(0.24, "m3.6", "met3.6", unit="um2"),

    # via3, for landings on met3
    "via3.size": R(0.20, "via3.1_a", "via3.1 + 2 * via3.4"),
    "met3.via3_enclosure": R(0.06, "via3.4", "via3.1 + 2 * via3.4"),
    "met3.via3_enclosure_one_way": R(0.09, "via3.5", "via3.5 - via3.4"),

    # nwell
    "nwell.width": R(0.84, "nwell.1", "nwell.1"),
    "nwell.space": R(1.27, "nwell.2a", "nwell.2a"),

    # implants
    "nsdm.width": R(0.38, "nsdm.2", "extendNSDM: bridge 380 380", note="Magic draws NSDM from the diffusion in its GDS output"),
    "nsdm.space": R(0.38, "nsdm.1", "extendNSDM: bridge 380 380", note="Magic draws NSDM from the diffusion in its GDS output"),
    "nsdm.diff_enclosure": R(0.125, "n/psdm.5a", "baseNSDM: bloat-or allnactivenontap * 125", FULL),
    "psdm.width": R(0.38, "psdm.2", "extendPSDM: bridge 380 380", note="Magic draws PSDM from the diffusion in its GDS output"),
    "psdm.space": R(0.38, "psdm.1", "extendPSDM: bridge 380 380", note="Magic draws PSDM from the diffusion in its GDS output"),
    "psdm.diff_enclosure": R(0.125, "n/psdm.5a", "basePSDM: bloat-or allpactivenontap * 125", FULL),

    # lvtn
    "lvtn.width": R(0.38, "lvtn.1a", "LVTN: bridge 380 380", note="Magic draws LVTN from the lvt devices in its GDS output"),
    "lvtn.space": R(0.38, "lvtn.2", "LVTN: bridge 380 380", note="Magic draws LVTN from the lvt devices in its GDS output"),
    "lvtn.gate_enclosure": R(0.18, "lvtn.4b", "LVTN: grow 180", FULL),

    # hvtp, drawn only in the slice's top corners
    "hvtp.width": R(0.38, "hvtp.1", "HVTP: bridge 380 380", note="Magic draws HVTP from the hvt devices in its GDS output"),
    "hvtp.space": R(0.38, "hvtp.2", "HVTP: bridge 380 380", note="Magic draws HVTP from the hvt devices in its GDS output"),
    "hvtp.gate_space": R(0.18, "hvtp.4", "hvtp.4", FULL,
                         "the layer's spacing to a standard pFET gate; Magic's hvtp.4 is the 0.36 um device rule below"),

    # keep-outs from a kit neighbour
    "hvtp.4": R(0.36, "hvtp.4", "hvtp.4", FULL,
                "the KLayout deck has 0.18 um from HVTP to a pFET gate; Magic's 0.36 um from an hvt pFET is taken"),
    "lvtn.3a": R(0.36, "lvtn.3a", "lvtn.3a", FULL,
                 "the KLayout deck has 0.18 um from LVTN to a gate; Magic's 0.36 um between FETs is taken"),
    "lvtn.3b": R(0.415, "lvtn.3b", "lvtn.3b", FULL,
                 "the KLayout deck measures 0.235 um across source and drain (its message says 0.18 um); Magic's 0.415 um is taken"),
    "lvtn.9": R(0.74, "lvtn.9", "lvtn.9", FULL,
                "the KLayout deck has 0.38 um from LVTN to HVTP; Magic's 0.74 um from an hvt pFET is taken"),
})


def rule(name):
    return RULES[name].value


LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3.label": (70, 5), "met3.pin": (70, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "boundary": (235, 4),
}

METALS = ("li1", "met1", "met2", "met3")
