"""SKY130 rule numbers."""

import math

# All values are in nanometres. Each name carries the rule it comes from.

GRID = 5

# diffusion and tap
DIFFTAP_2_GATE_WIDTH = 420
DIFFTAP_3_SPACE = 270
DIFFTAP_NFET_TO_PTAP = 270
NWELL_NTAP_ENCLOSURE = 180

# poly
POLY_1A_WIDTH = 150
POLY_2_SPACE = 210
POLY_7_DIFF_OVERHANG = 250
POLY_8_GATE_EXTENSION = 130

# licon
LICON_1_SIZE = 170
LICON_2_SPACE = 170
LICON_5C_DIFF_ENCLOSURE_ONE_WAY = 60
LICON_8_POLY_ENCLOSURE = 50
LICON_8A_POLY_ENCLOSURE_ONE_WAY = 80
LICON_11_GATE_SPACE = 55
LICON_14_POLY_CONTACT_TO_DIFF = 190
LICON_POLY_CONTACT_TO_PDIFF = 235
NPC_POLY_CONTACT_ENCLOSURE = 100

# implants
NSD_DIFF_ENCLOSURE = 125

# local interconnect
LI_1_WIDTH = 170
LI_3_SPACE = 170
LI_5_LICON_ENCLOSURE_ONE_WAY = 80
LI_6_AREA = 56100

# mcon and metal 1
MCON_1_SIZE = 170
MCON_2_SPACE = 190
MET1_2_SPACE = 140
MET1_4_MCON_ENCLOSURE = 30
MET1_5_MCON_ENCLOSURE_ONE_WAY = 60
MET1_6_AREA = 83000

# devices that the generators draw
DEVICES = ("nfet_01v8", "pfet_01v8")
MIN_LENGTH = {device: POLY_1A_WIDTH for device in DEVICES}
MIN_WIDTH = {device: DIFFTAP_2_GATE_WIDTH for device in DEVICES}


def snap(value):
    """Round a length in nanometres up to the manufacturing grid."""
    return math.ceil(round(value, 6) / GRID) * GRID
