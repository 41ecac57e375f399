# Row template of clatchet
#
# Every number of the row is held here once, in um. The values are derived in
# doc/template.md from the SG13G2 layout rules, whose rule names are given
# beside each constant.

import math

GRID = 0.005
DBU = 0.001

# Layout rule values
ACT_WIDTH = 0.15            # Act.a
ACT_SPACE = 0.21            # Act.b
GATE_LENGTH = 0.13          # Gat.a1, Gat.a2
GATE_SPACE = 0.18           # Gat.b
GATE_ENDCAP = 0.18          # Gat.c
GATE_TO_ACT = 0.07          # Gat.d
CONT_SIZE = 0.16            # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
CONT_ACT_ENCLOSURE = 0.07   # Cnt.c
CONT_POLY_ENCLOSURE = 0.07  # Cnt.d
POLY_CONT_TO_ACT = 0.14     # Cnt.e
ACT_CONT_TO_POLY = 0.11     # Cnt.f
M1_WIDTH = 0.16             # M1.a
M1_SPACE = 0.18             # M1.b
M1_ENDCAP = 0.05            # M1.c1
M1_AREA = 0.09              # M1.d
VIA1_SIZE = 0.19            # V1.a
VIA1_ENCLOSURE = 0.01       # V1.c
VIA1_ENDCAP = 0.05          # V1.c1
NW_TIE_ENCLOSURE = 0.24     # NW.e
NW_TO_PTAP = 0.24           # NW.f
PSD_WIDTH = 0.31            # pSD.a
PSD_PACT_NWELL = 0.18       # pSD.c
PSD_PACT_PWELL = 0.03       # pSD.c1
PSD_TO_NACT_PWELL = 0.18    # pSD.d
PSD_TO_NACT_NWELL = 0.03    # pSD.d1
PSD_PGATE = 0.30            # pSD.i
PSD_TO_NGATE = 0.30         # pSD.j
KIT_MIN_WIDTH = 0.15        # smallest sg13_lv_nmos and sg13_lv_pmos finger width
TIE_REACH = 6.0             # LU.d, LU.d1

# Row
SITE_WIDTH = 0.48
HEIGHT = 5.04
M1_PITCH = 0.42
TRACKS = 13
SITE_NAME = "clatchet_site"

# Rails and outer ring strips, centred on the cell edges
RAIL_WIDTH = 0.26
STRIP_WIDTH = CONT_SIZE + 2 * CONT_ACT_ENCLOSURE            # 0.30
OUTER_PSD_HALF = STRIP_WIDTH / 2 + PSD_PACT_PWELL           # 0.18
TOP_NWELL = HEIGHT + STRIP_WIDTH / 2 + NW_TIE_ENCLOSURE     # 5.43

# Inner ring strips and the middle gap
NMOS_TOP = 1.46
INNER_STRIP_WIDTH = ACT_WIDTH                               # 0.15
INNER_PTAP_BOTTOM = 1.90
INNER_PTAP_TOP = INNER_PTAP_BOTTOM + INNER_STRIP_WIDTH      # 2.05
NWELL_EDGE = INNER_PTAP_TOP + NW_TO_PTAP                    # 2.29
INNER_NTAP_BOTTOM = NWELL_EDGE + NW_TIE_ENCLOSURE           # 2.53
INNER_NTAP_TOP = INNER_NTAP_BOTTOM + INNER_STRIP_WIDTH      # 2.68
INNER_PSD_BOTTOM = NMOS_TOP + PSD_TO_NGATE                  # 1.76
INNER_PSD_TOP = INNER_PTAP_TOP + PSD_PACT_PWELL             # 2.08
INNER_CONTACT_PITCH = 5.0

# Ring closures at the cell's left and right edges
CLOSURE_WIDTH = ACT_WIDTH                                   # 0.15
CLOSURE_PSD_INSIDE = CLOSURE_WIDTH + PSD_PACT_PWELL         # 0.18
CLOSURE_PSD_OUTSIDE = PSD_WIDTH - CLOSURE_PSD_INSIDE        # 0.13
SIDE_NWELL = NW_TIE_ENCLOSURE                               # 0.24

# Device bands
NMOS_BOTTOM_LIMIT = OUTER_PSD_HALF + PSD_TO_NGATE           # 0.48
PMOS_BOTTOM = 3.16
PMOS_TOP_LIMIT = HEIGHT - STRIP_WIDTH / 2 - PSD_TO_NACT_NWELL - PSD_PGATE  # 4.56
NMOS_HEAD_Y = 4 * M1_PITCH                                  # 1.68, track 4
PMOS_HEAD_Y = 7 * M1_PITCH                                  # 2.94, track 7
HEAD_SIZE = CONT_SIZE + 2 * CONT_POLY_ENCLOSURE             # 0.30

# Clearances from a cell edge to the devices of a slice
EDGE_TO_ACT = CLOSURE_PSD_INSIDE + PSD_TO_NACT_PWELL        # 0.36
EDGE_TO_GATE = CLOSURE_PSD_INSIDE + PSD_TO_NGATE            # 0.48

# Source and drain column beside a gate
STRAP_WIDTH = CONT_SIZE + 2 * M1_ENDCAP                     # 0.26
SD_EXTENSION = ACT_CONT_TO_POLY + CONT_SIZE + CONT_ACT_ENCLOSURE    # 0.34
SD_CONT_OFFSET = GATE_LENGTH / 2 + ACT_CONT_TO_POLY + CONT_SIZE / 2  # 0.255 gate centre to contact centre

# Inverter primitive PMOS to NMOS width ratio
INVERTER_RATIO = 1.5
NMOS_MAX_WIDTH = NMOS_TOP - NMOS_BOTTOM_LIMIT               # 0.98
PMOS_MAX_WIDTH = PMOS_TOP_LIMIT - PMOS_BOTTOM               # 1.40


# derived values to the precision of the grid
for _name, _value in list(globals().items()):
    if _name.isupper() and isinstance(_value, float):
        globals()[_name] = round(_value, 4)


def track_y(index):
    return round(index * M1_PITCH, 3)


def site_centre(index):
    return round((index + 0.5) * SITE_WIDTH, 3)


def snap(value):
    # halves round up, never to even
    return round(math.floor(value / GRID + 0.5 + 1e-9) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
