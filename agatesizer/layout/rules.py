"""SKY130 layer map and the rule values our cells are drawn to, in nm.

Names follow the kit's rule names as the KLayout decks (sky130A_mr.drc, and
sky130A.lydrc for hvdifftap.22) and the Magic tech file (sky130A.tech) spell them.
"""

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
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
    "capm": (89, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "poly_res": (66, 13),
    "urpm": (79, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "boundary": (235, 4),
}

GRID = 5

RULES = {
    # diffusion and tap
    "difftap.14": 290,    # MV diffusion width
    "difftap.15b": 370,   # MV diffusion to MV tap of the other type
    "difftap.19": 330,    # n-well enclosure of MV n-tap
    "difftap.20": 760,    # MV diffusion in n-well to p-tap
    # poly
    "poly.8": 130,        # poly beyond the diffusion
    # contacts
    "licon.1": 170,
    "licon.2": 170,
    "licon.5c": 60,       # diffusion enclosure of a contact, in one direction
    "licon.7": 120,       # tap enclosure of a contact, in one direction
    "licon.8a": 80,       # poly enclosure of a poly contact, in one direction
    "licon.9": 235,       # poly contact to p-diffusion (with psdm.5a)
    "licon.11": 55,       # diffusion contact to gate
    "npc.enclosure": 100, # npc around a poly contact, as Magic writes it
    # poly resistor
    "licon.1b": 190,      # resistor contact slot width
    "licon.1c": 2000,     # resistor contact slot length
    "licon.2b": 350,      # slot ends facing each other
    "licon.2c": 510,      # slots side by side
    "P+ poly.1a": 350,    # uhrpoly width, in both directions
    "poly.9": 480,        # resistor to diffusion or tap
    "rpm.3": 200,         # urpm enclosure of the resistor
    "rpm.4": 110,         # psdm enclosure of the resistor
    "rpm.5": 95,          # npc enclosure of the resistor
    "urpm.1a": 1270,
    # local interconnect
    "li.5": 80,
    # mcon and met1
    "ct.1": 170,
    "ct.2": 190,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    # via and met2
    "via.1a": 150,
    "via.5a": 85,
    "m2.2": 140,
    # via2 and met3
    "via2.1a": 200,
    "via2.5": 85,         # met2 enclosure of via2 on two adjacent edges
    "m3.2": 300,
    "m3.4": 65,           # met3 enclosure of via2
    # via3, met4 and MIM
    "via3.1": 200,
    "via3.2": 200,
    "via3.5": 90,         # met3 enclosure of via3 on two adjacent edges
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,           # met4 enclosure of via3
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "capm.11": 1340,      # capm to unrelated met3, Magic's value (the KLayout deck asks 500)
    # implants and wells
    "psd.5a": 125,        # psdm enclosure of diffusion
    "nsd.5a": 125,
    "hvdifftap.22": 180,  # hvi enclosure of diffusion or tap
    # latch-up
    "LU.2": 15000,        # n-diffusion to the nearest p-tap
    "LU.3": 15000,        # p-diffusion to the nearest n-tap
}


def snap(value):
    """Round up to the manufacturing grid."""
    return -(-int(value) // GRID) * GRID
