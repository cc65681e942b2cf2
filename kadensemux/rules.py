# SG13G2 layer map and rule table
#
# Values are in um (areas in um2) and come from the SG13G2 Layout Rules,
# section 2 for the layers and section 5 for the physical rules unless a
# comment names another section.

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
DBU = 0.001
GRID = 0.005

# Layers as (GDS layer, datatype), section 2
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}

# NWell, section 5.1
NW_a = 0.62
NW_b = 0.62
NW_c = 0.31
NW_d = 0.31
NW_e = 0.24
NW_f = 0.24

# nBuLay, section 5.3
NBL_a = 1.00
NBL_e = 1.00
NBL_f = 0.50

# Activ, section 5.5
Act_a = 0.15
Act_b = 0.21
Act_c = 0.23
Act_d = 0.122

# GatPoly, section 5.8
Gat_a = 0.13
Gat_b = 0.18
Gat_c = 0.18
Gat_d = 0.07
Gat_e = 0.09

# pSD, section 5.10
pSD_a = 0.31
pSD_b = 0.31
pSD_c = 0.18
pSD_c1 = 0.03
pSD_d = 0.18
pSD_d1 = 0.03
pSD_i = 0.30
pSD_j = 0.30
pSD_k = 0.25

# Cont, section 5.14 (Cnt_c_digi from section 8.1.2, inside DigiBnd only)
Cnt_a = 0.16
Cnt_b = 0.18
Cnt_b1 = 0.20
Cnt_b1_count = 4      # rows and columns of an array at which the kit widens to Cnt.b1
Cnt_c = 0.07
Cnt_c_digi = 0.05
Cnt_d = 0.07
Cnt_e = 0.14
Cnt_f = 0.11
Cnt_g1 = 0.09
Cnt_g2 = 0.09

# Metal1, section 5.16
M1_a = 0.16
M1_b = 0.18
M1_c = 0.00
M1_c1 = 0.05
M1_d = 0.09
M1_e = 0.22
M1_e_width = 0.30

# Metal2, section 5.17
Mn_a = 0.20
Mn_b = 0.21

# Via1, section 5.19
V1_a = 0.19
V1_b = 0.22
V1_c = 0.01
V1_c1 = 0.05

# Latch-up, section 7.2.2
LU_a = 20.0
LU_b = 20.0

# Device limits of the kit's thin-oxide transistors and ties
MOS_W_MIN = 0.15
MOS_L_MIN = 0.13
MOS_NG_MIN = 1
TAP_SIZE_MIN = 0.78

# nBuLay drawn around the kit-style ntap1
NTAP_NBULAY_ENCLOSURE = 0.24


def layer(name):
    """Return (layer, datatype) for a kit layer name such as 'Metal1.pin'."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no layer '{name}' in the SG13G2 layer map") from None


def on_grid(value, grid=GRID):
    """True when value (um) lies on the manufacturing grid."""
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6
