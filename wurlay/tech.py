"""SKY130 layers and the rule values that the drawer uses.

Values are in nm. Each is named by the rule that bounds it, as the kit's
KLayout deck (sky130A_mr.drc) and Magic tech file (sky130A.tech) on this
machine name it. Where the two decks disagree the larger value is kept.
"""

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}

RULES = {
    # device size, from the model bins of sky130_fd_pr__{n,p}fet_g5v0d10v5
    "poly.13": 500,          # MV gate length, minimum
    "difftap.2": 420,        # transistor width, minimum
    "model.lmax": 20000,
    "drawer.wmax": 25000,    # wider fingers are split, so that taps on both sides reach the whole diffusion
    "LU.2": 15000,           # diffusion to its tap's contacts, p-tap for n-diffusion and n-tap for p-diffusion

    # diffusion and tap
    "difftap.14": 290,       # MV diffusion width
    "difftap.15a": 300,      # MV diffusion spacing
    "difftap.15b": 370,      # MV n-diffusion to MV p-tap
    "difftap.17": 330,       # n-well enclosure of MV p-diffusion
    "difftap.19": 330,       # n-well enclosure of MV n-tap
    "difftap.22": 180,       # hvi enclosure of MV diffusion

    # poly
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,            # non-gate poly to diffusion
    "poly.5": 55,            # non-gate poly to tap
    "poly.7": 250,           # diffusion beyond gate
    "poly.8": 130,           # poly endcap beyond diffusion

    # licon
    "licon.1": 170,
    "licon.2": 170,
    "licon.4": 90,           # diffusion licon to npc
    "licon.5a": 40,
    "licon.5c": 60,          # diffusion over licon, one direction
    "licon.7": 120,          # tap over licon, one direction
    "licon.8": 50,
    "licon.8a": 80,          # poly over licon, one direction
    "licon.9+psd.5a": 235,   # poly licon to MV p-diffusion
    "licon.11": 55,          # diffusion licon to gate
    "licon.14": 190,         # poly licon to diffusion
    "licon.15": 100,         # npc enclosure of poly licon

    # implants and markers
    "npc.1": 270,
    "npc.2": 270,
    "nsd.5a": 125,           # nsdm or psdm enclosure of diffusion and tap
    "nsd.1": 380,
    "nsd.2": 380,
    "hvi.1": 600,
    "hvi.2a": 700,
    "hvntm.1": 700,
    "hvntm.2": 700,
    "hvntm.3": 185,          # hvntm enclosure of MV n-diffusion
    "hvntm.4": 185,          # hvntm to MV p-tap
    "nwell.1": 840,
    "nwell.2a": 1270,

    # li1, mcon, met1
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,              # li1 over licon, one direction
    "li.6": 56100,           # nm2, that is 0.0561 um2
    "ct.1": 170,
    "ct.2": 190,
    "met1.1": 140,
    "met1.2": 140,
    "met1.4": 30,
    "met1.5": 60,            # met1 over mcon, one direction
    "met1.6": 83000,         # nm2, that is 0.083 um2

    # via, met2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,            # met1 enclosure of via
    "via.5a": 85,            # met1 enclosure of via, on two adjacent edges
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,              # met2 enclosure of via
    "m2.5": 85,              # met2 enclosure of via, on two adjacent edges
    "m2.6": 67600,           # nm2, that is 0.0676 um2

    # via2
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,            # met2 enclosure of via2
    "via2.4a": 85,           # met2 enclosure of via2, one direction; via2.5 in the KLayout deck

    # MiM capacitor, met3, via3, met4
    "capm.1": 1000,          # capm width, the unit's least W and L
    "capm.2a": 840,
    "capm.2b": 1200,         # between bottom plates that met3 does not join
    "capm.3": 140,           # met3 enclosure of capm
    "capm.4": 140,           # capm enclosure of via3
    "capm.5": 140,           # capm to via3 outside it
    "capm.8": 140,           # capm to via2
    "capm.11": 1340,         # capm to met3 that does not hold it; Magic's value, the KLayout deck has 500
    "drawer.capmax": 30000,  # the MiM unit's largest W and L in this drawer
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,            # met3 enclosure of via3
    "via3.5": 90,            # met3 enclosure of via3, on two adjacent edges
    "met3.1": 300,
    "met3.2": 300,
    "met3.3d": 400,          # met3 wider than 3 um to other met3; m3.3cd in the KLayout deck
    "met3.4": 65,            # met3 enclosure of via2
    "met3.6": 240000,        # nm2, that is 0.24 um2
    "met4.1": 300,
    "met4.2": 300,
    "met4.3": 65,            # met4 enclosure of via3
    "met4.4a": 240000,       # nm2
    "met4.5b": 400,          # met4 wider than 3 um to other met4
}

# The router's grid, shared by every layer. A via's landing on met1 or met2 is 0.26 x 0.32 um
# (via.4a on the sides, via.5a at the ends), and two landings on neighbouring nodes clear met1.2 and
# m2.2 in either direction. Cells put their pins' ends on this grid.
ROUTE_PITCH = 460

# hvntm is drawn by the drawer over every MV n-diffusion, grown by hvntm.3
# and kept hvntm.4 clear of p-taps. Magic ignores hvntm when it reads GDS
# and generates it again when it writes, and the KLayout deck checks only
# its width and spacing, so neither deck needs it. It is drawn because the
# mask set taken from this GDS needs it: without it the g5v0d10v5 nFET gets
# no tip implant.
DRAW_HVNTM = True

DEVICES = {
    "nfet_g5v0d10v5": {"polarity": "n", "model": "sky130_fd_pr__nfet_g5v0d10v5"},
    "pfet_g5v0d10v5": {"polarity": "p", "model": "sky130_fd_pr__pfet_g5v0d10v5"},
}


MIM_DEVICES = {
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}


def snap_down(value):
    return value // GRID * GRID


def snap_up(value):
    return -(-value // GRID) * GRID
