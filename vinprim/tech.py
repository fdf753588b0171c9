"""SKY130 layers and rules"""

KIT = "sky130"

# Manufacturing grid, um
GRID = 0.005

# Layers as (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "boundary": (235, 4),
}

# Periphery rules, um, named as the kit's rule pages name them
RULES = {
    # wells
    "nwell.1": 0.84,  # width
    "nwell.2a": 1.27,  # spacing
    # diffusion and tap
    "difftap.1": 0.15,  # width
    "difftap.2": 0.42,  # width of a transistor's diffusion
    "difftap.3": 0.27,  # spacing
    "difftap.8": 0.18,  # nwell enclosure of p diffusion
    "difftap.9": 0.34,  # nwell spacing to n diffusion
    "difftap.10": 0.18,  # nwell enclosure of n tap
    "difftap.11": 0.13,  # nwell spacing to p tap
    # poly
    "poly.1a": 0.15,  # width, also the least gate length
    "poly.2": 0.21,  # spacing
    "poly.4": 0.075,  # spacing to diffusion
    "poly.5": 0.055,  # spacing to tap
    "poly.7": 0.25,  # diffusion extension past a gate
    "poly.8": 0.13,  # poly extension past diffusion
    "poly.9": 0.48,  # poly resistor spacing to poly and diffusion
    # local interconnect contacts
    "licon.1": 0.17,  # size
    "licon.1b": 0.19,  # width of a poly resistor contact
    "licon.1c": 2.0,  # length of a poly resistor contact
    "licon.2": 0.17,  # spacing
    "licon.5a": 0.04,  # diffusion enclosure
    "licon.5c": 0.06,  # diffusion enclosure, one direction
    "licon.7": 0.12,  # tap enclosure, one direction
    "licon.8": 0.05,  # poly enclosure
    "licon.8a": 0.08,  # poly enclosure, one direction
    "licon.11": 0.055,  # diffusion contact to gate
    "licon.14": 0.19,  # poly contact to diffusion
    "licon.15": 0.1,  # npc enclosure of poly contact
    # local interconnect
    "li.1": 0.17,  # width
    "li.3": 0.17,  # spacing
    "li.5": 0.08,  # enclosure of licon, one direction
    "li.6": 0.0561,  # area, um2
    # mcon and metal 1
    "ct.1": 0.17,  # size
    "ct.2": 0.19,  # spacing
    "m1.1": 0.14,  # width
    "m1.2": 0.14,  # spacing
    "m1.4": 0.03,  # enclosure of mcon
    "m1.5": 0.06,  # enclosure of mcon, one direction
    "m1.6": 0.083,  # area, um2
    # via and metal 2
    "via.1a": 0.15,  # size
    "via.2": 0.17,  # spacing
    "via.4a": 0.055,  # met1 enclosure
    "via.5a": 0.085,  # met1 enclosure, one direction
    "m2.1": 0.14,  # width
    "m2.2": 0.14,  # spacing
    "m2.4": 0.055,  # enclosure of via
    "m2.5": 0.085,  # enclosure of via, one direction
    "m2.6": 0.0676,  # area, um2
    # via2 and metal 3
    "via2.1a": 0.2,  # size
    "via2.2": 0.2,  # spacing
    "via2.4": 0.04,  # met2 enclosure
    "via2.5": 0.085,  # met2 enclosure, one direction
    "m3.1": 0.3,  # width
    "m3.2": 0.3,  # spacing
    "m3.4": 0.065,  # enclosure of via2
    "m3.6": 0.24,  # area, um2
    # via3 and metal 4
    "via3.1a": 0.2,  # size
    "via3.2": 0.2,  # spacing
    "via3.4": 0.06,  # met3 enclosure
    "via3.5": 0.09,  # met3 enclosure, one direction
    "m4.1": 0.3,  # width
    "m4.2": 0.3,  # spacing
    "m4.3": 0.065,  # enclosure of via3
    "m4.4": 0.24,  # area, um2
    # implants
    "nsd.1": 0.38,  # width
    "nsd.2": 0.38,  # spacing
    "nsd.5a": 0.125,  # enclosure of diffusion
    "psd.1": 0.38,  # width
    "psd.2": 0.38,  # spacing
    "psd.5a": 0.125,  # enclosure of diffusion
    "lvtn.1a": 0.38,  # width
    "lvtn.2": 0.38,  # spacing
    "lvtn.3a": 0.18,  # spacing to a gate outside it
    "lvtn.4b": 0.18,  # enclosure of a gate
    "npc.1": 0.27,  # width
    "npc.2": 0.27,  # spacing
    # precision poly resistor
    "rpm.1a": 1.27,  # width
    "rpm.2": 0.84,  # spacing
    "rpm.3": 0.2,  # enclosure of the resistor poly
    "rpm.6": 0.2,  # spacing to nsdm
    "rpm.7": 0.2,  # spacing to poly outside
    "psd.res": 0.11,  # psdm enclosure of the resistor poly, as the PDK's own resistors draw it
    "npc.res": 0.095,  # npc enclosure of the resistor poly, as the PDK's own resistors draw it
    "res.head": 2.16,  # poly resistor contact reach past the body (licon.1c + li.5)
    # latch-up
    "LU.2": 15.0,  # n diffusion to p tap
    "LU.3": 15.0,  # p diffusion to n tap
}

# Discrete res_high_po widths of the PDK's models
RES_HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def rule(name: str, kit: str = KIT) -> float:
    """Return a rule value in um, or raise ValueError for another kit or an unknown rule."""
    if kit != KIT:
        raise ValueError(f"kit: no rules for {kit!r}, only {KIT!r}")
    if name not in RULES:
        raise ValueError(f"rule: {name!r} is not in the {KIT} rule table")
    return RULES[name]


def layer(name: str, kit: str = KIT) -> tuple[int, int]:
    if kit != KIT:
        raise ValueError(f"kit: no layers for {kit!r}, only {KIT!r}")
    if name not in LAYERS:
        raise ValueError(f"layer: {name!r} is not a {KIT} layer")
    return LAYERS[name]


def on_grid(value: float) -> bool:
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value: float) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
