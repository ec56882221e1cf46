"""Drawing layers and the rule values that placement and wiring use, in um.

Each value carries the rule's name in the kit's design rules. Devices come
from Magic's generator, which keeps its own rules inside each unit.
"""

import math

GRID = 0.005

# (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# diffusion and tap
DIFFTAP_SPACE = 0.27          # difftap.3
TAP_WIDTH = 0.15              # difftap.1_c
NWELL_ENCLOSE_PDIFF = 0.18    # difftap.8
NWELL_ENCLOSE_NTAP = 0.18     # difftap.10
NWELL_SPACE_NDIFF = 0.34      # difftap.9
NWELL_WIDTH = 0.84            # nwell.1

# implants
IMPLANT_ENCLOSE_TAP = 0.125   # nsd.5a, psd.5a (diff) and nsd.5b, psd.5b (tap)
IMPLANT_WIDTH = 0.38          # nsdm.2 / psdm.2
IMPLANT_SPACE = 0.38          # nsdm.1 / psdm.1
LVTN_ENCLOSE_GATE = 0.18      # lvtn.4b
LVTN_WIDTH = 0.38             # lvtn.1a

# local interconnect contacts
LICON_SIZE = 0.17             # licon.1
LICON_SPACE = 0.17            # licon.2
TAP_ENCLOSE_LICON = 0.12      # licon.7
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_ENCLOSE_LICON_END = 0.08   # li.5

# met1 and its contacts
MCON_SIZE = 0.17              # ct.1
MCON_SPACE = 0.19             # ct.2
M1_WIDTH = 0.14               # m1.1
M1_SPACE = 0.14               # m1.2
M1_ENCLOSE_MCON = 0.03        # m1.4
M1_ENCLOSE_MCON_END = 0.06    # m1.5
M1_AREA = 0.083               # m1.6, um2

# via1 and met2
VIA1_SIZE = 0.15              # via.1a
VIA1_SPACE = 0.17             # via.2
M1_ENCLOSE_VIA1 = 0.055       # via.4a
M1_ENCLOSE_VIA1_END = 0.085   # via.5a
M2_WIDTH = 0.14               # m2.1
M2_SPACE = 0.14               # m2.2
M2_ENCLOSE_VIA1 = 0.055       # m2.4
M2_ENCLOSE_VIA1_END = 0.085   # m2.5


def snap(value, up=True):
    """Round a length in um onto the manufacturing grid, up or down."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        whole = math.ceil(steps) if up else math.floor(steps)
    return round(whole * GRID, 3)


def finger_pitch(diffusion_width):
    """Pitch of a row of one-finger units, their diffusions at the least spacing (difftap.3)."""
    return snap(diffusion_width + DIFFTAP_SPACE)
