"""SKY130 rule numbers."""

import math

# All values are in nanometres. Each name carries the rule it comes from.

GRID = 5

# diffusion and tap
DIFFTAP_2_GATE_WIDTH = 420
DIFFTAP_3_SPACE = 270
DIFFTAP_10_NWELL_NTAP_ENCLOSURE = 180

# poly
POLY_1A_WIDTH = 150
POLY_2_SPACE = 210
POLY_5_TAP_SPACE = 55
POLY_6_GATE_TO_TAP = 300
POLY_7_DIFF_OVERHANG = 250
POLY_8_GATE_EXTENSION = 130

# licon
LICON_1_SIZE = 170
LICON_2_SPACE = 170
LICON_5C_DIFF_ENCLOSURE_ONE_WAY = 60
LICON_7_TAP_ENCLOSURE_ONE_WAY = 120
LICON_8_POLY_ENCLOSURE = 50
LICON_8A_POLY_ENCLOSURE_ONE_WAY = 80
LICON_9_POLY_CONTACT_TO_PSDM = 110
LICON_11_GATE_SPACE = 55
LICON_13_TAP_CONTACT_TO_NPC = 90
LICON_14_POLY_CONTACT_TO_DIFF = 190
LICON_15_NPC_ENCLOSURE = 100

# implants, nsdm.5a and psdm.5a alike
NSDM_5A_DIFF_ENCLOSURE = 125

# latch-up: LU.2 and LU.3 ask for a tap within 15 um of every diffusion, which
# Magic's deck checks by growing the tap contacts by 14.915 um
LU_2_TAP_REACH = 14915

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

# via and metal 2
VIA_1A_SIZE = 150
VIA_2_SPACE = 170
VIA_4A_MET1_ENCLOSURE = 55
VIA_5A_MET1_ENCLOSURE_ONE_WAY = 85
MET2_1_WIDTH = 140
MET2_2_SPACE = 140
MET2_4_VIA_ENCLOSURE = 55
MET2_5_VIA_ENCLOSURE_ONE_WAY = 85

# via2 and metal 3
VIA2_1A_SIZE = 200
VIA2_4_MET2_ENCLOSURE = 40
VIA2_5_MET2_ENCLOSURE_ONE_WAY = 85
MET3_1_WIDTH = 300
MET3_2_SPACE = 300
MET3_4_VIA2_ENCLOSURE = 65

# npc
NPC_1_WIDTH = 270
NPC_2_SPACE = 270

# devices that the generators draw
DEVICES = ("nfet_01v8", "pfet_01v8")
MIN_LENGTH = {device: POLY_1A_WIDTH for device in DEVICES}
MIN_WIDTH = {device: DIFFTAP_2_GATE_WIDTH for device in DEVICES}


def snap(value):
    """Round a length in nanometres up to the manufacturing grid."""
    return math.ceil(round(value, 6) / GRID) * GRID
