"""GDS layer and datatype pairs of IHP SG13G2, as the kit's layer map and LVS deck name them."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
RES = (24, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_LABEL = (27, 25)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_LABEL = (50, 25)
TEXT = (63, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_LABEL = (67, 25)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_LABEL = (126, 25)
POLYRES = (128, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_LABEL = (134, 25)
PR_BOUNDARY = (189, 0)

# drawing, pin and label layers of each routing metal, bottom up
METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_LABEL),
    "Metal2": (METAL2, METAL2_PIN, METAL2_LABEL),
    "Metal3": (METAL3, METAL3_PIN, METAL3_LABEL),
    "Metal4": (METAL4, METAL4_PIN, METAL4_LABEL),
    "Metal5": (METAL5, METAL5_PIN, METAL5_LABEL),
    "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_LABEL),
    "TopMetal2": (TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_LABEL),
}

# the via above each metal
VIAS = {
    "Metal1": VIA1,
    "Metal2": VIA2,
    "Metal3": VIA3,
    "Metal4": VIA4,
    "Metal5": TOPVIA1,
    "TopMetal1": TOPVIA2,
}
