"""SG13G2 layers, devices and the rule values the generators draw to."""

import math

KIT = "ihp-sg13g2"

GRID = 0.005

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# GDS layer and datatype of each drawing layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    # The kit's recognition layer marks our matched groups. No rule of the kit's KLayout
    # decks reads its drawing datatype, and the kit's Magic rules ignore it on input, so
    # DRC, LVS and extraction never see the marker.
    "Recog": (99, 0),
}

# marker over the diffusion of every matched group, which the rule check reads
MATCH_MARKER = "Recog"

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# Values from the SG13G2 Open Source Layout Rules, keyed by rule name
RULES = {
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.e": 0.24,    # NWell enclosure of an NWell tie
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.c": 0.23,   # Activ source/drain extension
    "Gat.a1": 0.13,  # channel length of the 1.2 V NFET
    "Gat.a2": 0.13,  # channel length of the 1.2 V PFET
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of a PFET gate
    "pSD.j": 0.30,   # pSD space to an NFET gate
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 end cap over Cont
    "M1.d": 0.09,    # Metal1 area
    "M1.e": 0.22,    # Metal1 space beside a line wider than 0.3 um
    "Mn.a": 0.20,    # Metal2 to Metal5 width
    "Mn.b": 0.21,    # Metal2 to Metal5 space
    "Mn.d": 0.144,   # Metal2 to Metal5 area
    "Mn.e": 0.24,    # Metal2 to Metal5 space beside a line wider than 0.39 um
    "V1.a": 0.19,    # Via1 size
    "V1.b": 0.22,    # Via1 space
    "V1.b1": 0.29,   # Via1 space in an array of more than 3 x 3
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 end cap over Via1
    "Vn.a": 0.19,    # Via2 to Via4 size
    "Vn.b": 0.22,    # Via2 to Via4 space
    "Vn.b1": 0.29,   # Via2 to Via4 space in an array of more than 3 x 3
    "Vn.c1": 0.05,   # Metal end cap over Via2 to Via4
}

# Wiring capacitance to the substrate, nominal, as (area in aF/um2, fringe in aF/um of edge).
# From the kit's Magic extraction rules (extract section, nominal variant, parasitic
# capacitance values). The SG13G2 Process Specification, section 2.17 Parasitic Capacitances,
# gives Metal1 to substrate as 37 aF/um2 (31 to 43) and no fringe or Metal2 figure.
WIRE_CAPACITANCE = {
    "Metal1": (35.015, 39.585),
    "Metal2": (18.180, 34.798),
}
# Neither document gives a figure per cut, so we take one side of the cut facing a neighbour
# at minimum space as a plate capacitor in oxide (relative permittivity 4.1), with the oxide
# under Metal1 (640 nm) and between Metal1 and Metal2 (540 nm) from section 2.16 Layer
# Thickness Values of the process specification. That is about 21 aF a contact, 17 aF a via.
INTERMETAL_PERMITTIVITY = 4.1 * 8.854  # aF/um
CUT_CAPACITANCE = {
    "Cont": INTERMETAL_PERMITTIVITY * 0.64 * RULES["Cnt.a"] / RULES["Cnt.b"],
    "Via1": INTERMETAL_PERMITTIVITY * 0.54 * RULES["V1.a"] / RULES["V1.b"],
}

# Device limits of the kit's low-voltage models
MIN_LENGTH = RULES["Gat.a1"]
MAX_LENGTH = 10.0
MIN_FINGER = RULES["Act.a"]
MAX_FINGER = 10.0
# The kit's PCells draw no contacts on a finger under this width unless it is on a 10 nm step
NARROW_FINGER = 0.30
NARROW_STEP = 0.01


def rule(name):
    return RULES[name]


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: keisense draws for {KIT} only")


def snap(value):
    """Round a coordinate to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    """Round a length up to the 5 nm grid."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
