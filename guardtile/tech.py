"""SG13G2 layers, grid and the rule values that the generators draw with.

Every length is an integer number of nanometres, so every shape lands on the
5 nm grid by construction. Rule names and values are those of the SG13G2
layout rules (Rev. 0.4); the section is given beside each group.
"""

KIT = "ihp-sg13g2"

# grid (SG13G2 layout rules, 3.1 Grid Rules)
DBU_UM = 0.001
GRID = 5

# GDS layer and datatype (the kit's KLayout layer properties)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "RES": (24, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "NoMetFiller": (160, 0),
    "prBoundary": (189, 4),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}

# metals with their drawing, pin (datatype 2) and text (datatype 25) layers
METAL_NUMBERS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
for _metal, _number in METAL_NUMBERS.items():
    LAYERS[_metal] = (_number, 0)
    LAYERS[_metal + ".pin"] = (_number, 2)
    LAYERS[_metal + ".text"] = (_number, 25)

METALS = tuple(METAL_NUMBERS)

# fill exclusion (datatype 23), drawn over spirals
for _layer in ("Activ", "GatPoly", *METAL_NUMBERS):
    LAYERS[_layer + ".nofill"] = (LAYERS[_layer][0], 23)

# NWell (5.1), for ntap rings and pMOS devices
NW_SPACE = 620           # NW.b, space or notch
NW_ENCLOSE_PACTIV = 310  # NW.c
NW_ENCLOSE_NTAP = 240    # NW.e

# pSD, for ptap rings and pMOS devices (5.10)
PSD_SPACE = 310              # pSD.b, space or notch
PSD_ENCLOSE_PACTIV_NW = 180  # pSD.c, P+Activ in NWell
PSD_ENCLOSE_PGATE = 300      # pSD.i
PSD_ENCLOSED_AREA = 250000   # pSD.l, in nm2

# Cont arrays (5.14)
CONT_ARRAY_SPACE = 200   # Cnt.b1, arrays of more than 4 rows and 4 columns
CONT_ARRAY_COUNT = 4

# Activ (5.5)
ACT_WIDTH = 150          # Act.a
ACT_SPACE = 210          # Act.b
ACT_EXTENSION = 230      # Act.c, source and drain beyond the gate

# GatPoly (5.8)
GAT_LENGTH_MIN = 130     # Gat.a1, 1.2 V nFET
GAT_SPACE = 180          # Gat.b
GAT_ENDCAP = 180         # Gat.c
GAT_TO_ACTIV = 70        # Gat.d

# pSD (5.10)
PSD_ENCLOSE_ACTIV = 30   # pSD.c1, P+Activ in PWell
PSD_TO_NACTIV = 180      # pSD.d
PSD_TO_NGATE = 300       # pSD.j

# Cont (5.14)
CONT_SIZE = 160          # Cnt.a
CONT_SPACE = 180         # Cnt.b
CONT_ACTIV_ENCLOSE = 70  # Cnt.c
CONT_POLY_ENCLOSE = 70   # Cnt.d
CONT_POLY_TO_ACTIV = 140 # Cnt.e
CONT_TO_GATE = 110       # Cnt.f
CONT_PSD_OVERLAP = 90    # Cnt.g2

# Metal1 (5.16)
M1_WIDTH = 160           # M1.a
M1_SPACE = 180           # M1.b
M1_ENDCAP = 50           # M1.c1
M1_AREA = 90000          # M1.d, in nm2
M1_WIDE = 300            # M1.e, width above which the wide spacing applies
M1_WIDE_SPACE = 220      # M1.e

# Metal2 to Metal5 (5.17)
MN_WIDTH = 200           # Mn.a
MN_SPACE = 210           # Mn.b
MN_ENCLOSE_VIA = 5       # Mn.c
MN_ENDCAP = 50           # Mn.c1
MN_AREA = 144000         # Mn.d, in nm2
MN_WIDE = 390            # Mn.e
MN_WIDE_SPACE = 240      # Mn.e

# Via1 (5.19)
VIA1_SIZE = 190          # V1.a
VIA1_SPACE = 220         # V1.b
VIA1_M1_ENCLOSE = 10     # V1.c
VIA1_M1_ENDCAP = 50      # V1.c1
VIA1_ARRAY_SPACE = 290   # V1.b1, arrays of more than 3 rows and 3 columns

# Via2 to Via4 (5.20), enclosed by Metal(n) below and Metal(n+1) above
VN_SIZE = 190            # Vn.a
VN_SPACE = 220           # Vn.b
VN_ARRAY_SPACE = 290     # Vn.b1, arrays of more than 3 rows and 3 columns
VN_ENDCAP = 50           # Vn.c1

# latch-up (7.2)
LU_B = 20000             # LU.b, N+Activ in PWell to a pSD-PWell tie, at most

# metal slits (7.3): drawn on datatype 24 inside the metal, which the masks leave open
for _metal, _number in METAL_NUMBERS.items():
    LAYERS[_metal + ".slit"] = (_number, 24)
SLIT_WIDTH = 2800        # Slt.a
SLIT_ENCLOSE = 1000      # Slt.f
SLIT_LONGEST = 20000     # Slt.b
SLIT_FREE_WIDTH = 30000  # Slt.c, the widest metal without a slit
SLIT_BRIDGE = 2000       # metal between slits in a row, narrow enough that Slt.c sees no plate across it

# Maximum DC currents. The SG13G2 process specification (section 2.15,
# Maximum Current Densities) gives them for 11 years at 105 C and no rule for
# another temperature, while the LNA's specification runs to 125 C. The wiring
# is rated at 125 C with an assumed factor: by Black's equation, with a
# current exponent of 2 and an activation energy of 0.9 eV, the current that
# lasts 11 years at 125 C is exp(-(0.9 eV / 2 k) (1/378.15 K - 1/398.15 K)) =
# 0.50 of the current that lasts 11 years at 105 C (0.58 with 0.7 eV).
HOT_FACTOR = 0.5
HOT_TEMP_C = 125
IMAX_CONT_MA = HOT_FACTOR * 0.3       # JMAXCNT, per contact
IMAX_VIA1_MA = HOT_FACTOR * 0.4       # JMAXVIA1, per via
IMAX_VIA2_MA = HOT_FACTOR * 0.4       # JMAXVIA2, per via
IMAX_M2_NARROW_MA = HOT_FACTOR * 0.6  # IMAXM2, for a Metal2 line 0.2 to 0.3 um wide
JMAX_M2_MA_UM = HOT_FACTOR * 2.0      # JMAXM2, for a Metal2 line wider than 0.3 um
M2_NARROW = 300

IMAX_M1_NARROW_MA = HOT_FACTOR * 0.36 # IMAXM1, for a Metal1 line 0.16 to 0.36 um wide
JMAX_M1_MA_UM = HOT_FACTOR * 1.0      # JMAXM1, for a Metal1 line wider than 0.36 um
M1_NARROW = 360
RATING = f"for 11 years at {HOT_TEMP_C} C, taken as {HOT_FACTOR:g} of the process specification's limits at 105 C"


def metal1_capacity_ma(width_nm):
    if width_nm <= M1_NARROW:
        return IMAX_M1_NARROW_MA
    return JMAX_M1_MA_UM * width_nm / 1000


def metal2_capacity_ma(width_nm):
    if width_nm <= M2_NARROW:
        return IMAX_M2_NARROW_MA
    return JMAX_M2_MA_UM * width_nm / 1000


# Metal3 has the limits of Metal2 (IMAXM3, JMAXM3)
metal3_capacity_ma = metal2_capacity_ma


# MIM capacitor between Metal5 and TopMetal1 (SG13G2 layout rules, 6.11)
MIM_WIDTH = 1140              # MIM.a
MIM_SPACE = 600               # MIM.b
MIM_M5_ENCLOSE = 600          # MIM.c
MIM_VIA_ENCLOSE = 360         # MIM.d, of TopVia1 or Vmim
MIM_AREA_MIN = 1_300_000      # MIM.f, in nm2
MIM_AREA_MAX = 5_625_000_000  # MIM.g, in nm2

# TopVia1, also Vmim over MIM (5.21), and TopMetal1 (5.22)
TV1_SIZE = 420                # TV1.a
TV1_SPACE = 420               # TV1.b
TV1_M5_ENCLOSE = 100          # TV1.c
TV1_TM1_ENCLOSE = 420         # TV1.d
TM1_WIDTH = 1640              # TM1.a

# TopVia2 (5.24) and TopMetal2 (5.25)
TV2_SIZE = 900                # TV2.a
TV2_SPACE = 1060              # TV2.b
TV2_ENCLOSE = 500             # TV2.c by TopMetal1, TV2.d by TopMetal2
TM2_WIDTH = 2000              # TM2.a
TM2_SPACE = 2000              # TM2.b
TM2_WIDE = 5000               # TM2.bR, recommended: lines wider than this
TM2_WIDE_RUN = 50000          # TM2.bR, over a parallel run longer than this
TM2_WIDE_SPACE = 5000         # TM2.bR

# least width and area of each metal (5.16 M1.a M1.d, 5.17 Mn.a Mn.d, 5.22 TM1.a, 5.25 TM2.a)
METAL_WIDTH_MIN = {"Metal1": M1_WIDTH, "Metal2": MN_WIDTH, "Metal3": MN_WIDTH, "Metal4": MN_WIDTH,
                   "Metal5": MN_WIDTH, "TopMetal1": TM1_WIDTH, "TopMetal2": TM2_WIDTH}
METAL_AREA_MIN = {"Metal1": M1_AREA, "Metal2": MN_AREA, "Metal3": MN_AREA, "Metal4": MN_AREA, "Metal5": MN_AREA}

# unsalicided p+ poly resistor (6.3, with EXTBlock 5.12 and SalBlock 5.13)
RPPD_WIDTH = 500              # Rppd.a
RPPD_PSD_ENCLOSE = 180        # Rppd.b
RPPD_SAL_TO_CONT = 200        # Rppd.c, both least and greatest
RPPD_EXT_ENCLOSE = 180        # Rppd.d
RPPD_LENGTH = 500             # Rppd.e
SAL_EXTENSION = 200           # Sal.c

# passive models in the kit's ngspice library
CMIM_MODEL = "cap_cmim"
RPPD_MODEL = "rppd"

# thin-oxide nMOS model (sg13_lv_nmos in the kit's ngspice library)
NMOS_MODEL = "sg13_lv_nmos"
NMOS_L_MIN = GAT_LENGTH_MIN

# thin-oxide pMOS model (sg13_lv_pmos in the kit's ngspice library), with the nMOS card's least length
PMOS_MODEL = "sg13_lv_pmos"


def on_grid(value_nm):
    return value_nm % GRID == 0


def snap_up(value_nm):
    return -(-value_nm // GRID) * GRID


def to_nm(value_um, name):
    """Converts a length in um to nm and refuses one that is off the 5 nm grid."""
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or not on_grid(nm):
        raise ValueError(f"{name} = {value_um} um is off the 5 nm grid")
    return nm
