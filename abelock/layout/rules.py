"""sky130 layers and the design-rule values that the primitives draw to, in um."""

import math

GRID = 0.005

# layers (GDS number, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_LABEL = (72, 5)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
URPM = (79, 20)
BOUNDARY = (235, 4)

# diffusion and tap
DIFF_WIDTH_HV = 0.29          # difftap.14
DIFF_SPACE_HV = 0.30          # difftap.15a
DIFF_TAP_SPACE_HV = 0.37      # difftap.15b, n+ diffusion to p+ tap and p+ diffusion to n+ tap
NWELL_PTAP_SPACE_HV = 0.43    # difftap.20, thick-oxide n-well to p+ tap
NTAP_PTAP_SPACE_HV = 0.76     # difftap.20 with difftap.19, as Magic checks it from the n+ tap
TAP_WIDTH = 0.15              # difftap.1
NWELL_DIFF_ENCLOSURE_HV = 0.33  # difftap.17 (p+ diffusion), difftap.19 (n+ tap)
NWELL_NDIFF_SPACE_HV = 0.34   # difftap.9

# poly
POLY_WIDTH = 0.15             # poly.1a
POLY_SPACE = 0.21             # poly.2
POLY_DIFF_SPACE = 0.075       # poly.4
GATE_LENGTH_HV = 0.50         # model minimum of the g5v0d10v5 devices
GATE_WIDTH_HV = 0.42          # model minimum of the g5v0d10v5 devices
DIFF_GATE_EXTENSION = 0.25    # poly.7
POLY_GATE_EXTENSION = 0.13    # poly.8

# licon
LICON_SIZE = 0.17             # licon.1
LICON_SPACE = 0.17            # licon.2
LICON_GATE_SPACE_HV = 0.055   # licon.11, diffusion contact to a thick-oxide gate
LICON_DIFF_ENCLOSURE = 0.04   # licon.5a
LICON_DIFF_ENCLOSURE_ONE = 0.06  # licon.5c, on two opposite sides
LICON_TAP_ENCLOSURE_ONE = 0.12   # licon.7, on two opposite sides
LICON_POLY_ENCLOSURE = 0.05   # licon.8
LICON_POLY_ENCLOSURE_ONE = 0.08  # licon.8a, on two opposite sides
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9 with psd.5a
NPC_LICON_ENCLOSURE = 0.10    # licon.15
NPC_DIFF_LICON_SPACE = 0.09   # licon.4
NPC_WIDTH = 0.27              # npc.1

# local interconnect
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_LICON_ENCLOSURE_ONE = 0.08  # li.5, on two opposite sides
LI_AREA = 0.0561              # li.6

# mcon and metal 1
MCON_SIZE = 0.17              # ct.1
MCON_SPACE = 0.19             # ct.2
MET1_WIDTH = 0.14             # m1.1
MET1_SPACE = 0.14             # m1.2
MET1_MCON_ENCLOSURE = 0.03    # m1.4
MET1_MCON_ENCLOSURE_ONE = 0.06  # m1.5, on two adjacent sides
MET1_AREA = 0.083             # m1.6

# via1 and metal 2
VIA1_SIZE = 0.15              # via.1a
VIA1_SPACE = 0.17             # via.2
MET1_VIA1_ENCLOSURE = 0.055   # via.4a
MET1_VIA1_ENCLOSURE_ONE = 0.085  # via.5a, on two adjacent sides
MET2_VIA1_ENCLOSURE = 0.055   # m2.4
MET2_VIA1_ENCLOSURE_ONE = 0.085  # m2.5, on two adjacent sides

# implants
IMPLANT_ENCLOSURE = 0.125     # nsd.5a, psd.5a
IMPLANT_WIDTH = 0.38          # nsd.1, psd.1
IMPLANT_SPACE = 0.38          # nsd.2, psd.2

# thick oxide
HVI_ENCLOSURE = 0.185         # as Magic's device generator draws it
HVI_WIDTH = 0.60              # hvi.1
HVI_SPACE = 0.70              # hvi.2a
HVNTM_ENCLOSURE = 0.185       # hvntm.3
HVNTM_WIDTH = 0.70            # hvntm.1

# wells
NWELL_WIDTH = 0.84            # nwell.1
NWELL_SPACE = 1.27            # nwell.2a
DNWELL_WIDTH = 3.0            # dnwell.2
NWELL_DNWELL_OUTSIDE = 0.40   # nwell.5a, n-well ring past the deep n-well edge
NWELL_DNWELL_INSIDE = 1.03    # nwell.7, n-well ring inside the deep n-well edge

# metal 2 and via2
MET2_WIDTH = 0.14             # m2.1
MET2_SPACE = 0.14             # m2.2
VIA2_SIZE = 0.20              # via2.1a
VIA2_SPACE = 0.20             # via2.2
MET2_VIA2_ENCLOSURE = 0.04    # via2.4
MET2_VIA2_ENCLOSURE_ONE = 0.085  # via2.5, on two adjacent sides
MET3_VIA2_ENCLOSURE = 0.065   # m3.4

# metal 3 and via3
MET3_WIDTH = 0.30             # m3.1
MET3_SPACE = 0.30             # m3.2
MET3_SPACE_WIDE = 0.40        # m3.3cd, next to metal 3 wider than 3 um
MET3_AREA = 0.24              # m3.6
VIA3_SIZE = 0.20              # via3.1
VIA3_SPACE = 0.20             # via3.2
MET3_VIA3_ENCLOSURE = 0.06    # via3.4
MET3_VIA3_ENCLOSURE_ONE = 0.09  # via3.5, on two adjacent sides
MET4_VIA3_ENCLOSURE = 0.065   # m4.3

# metal 4, via4 and metal 5
MET4_WIDTH = 0.30             # m4.1
MET4_SPACE = 0.30             # m4.2
MET4_SPACE_WIDE = 0.40        # m4.5ab, next to metal 4 wider than 3 um
MET4_AREA = 0.24              # m4.4a
VIA4_SIZE = 0.80              # via4.1
VIA4_SPACE = 0.80             # via4.2
MET4_VIA4_ENCLOSURE = 0.19    # via4.4
MET5_VIA4_ENCLOSURE = 0.31    # m5.3
MET5_WIDTH = 1.60             # m5.1
MET5_SPACE = 1.60             # m5.2
MET5_AREA = 4.0               # m5.4

# mim capacitor (capm over metal 3)
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 0.84             # capm.2a
CAPM_PLATE_SPACE = 1.2        # capm.2b, between bottom plates taken as capm grown by capm.3
MET3_CAPM_ENCLOSURE = 0.14    # capm.3
CAPM_VIA3_ENCLOSURE = 0.14    # capm.4
CAPM_VIA3_SPACE = 0.14        # capm.5
CAPM_VIA2_SPACE = 0.14        # capm.8 as Magic checks it: 0.1 um from its via2, which is the cut grown by via2.4
CAPM_MET3_SPACE = 1.34        # capm.11 as Magic checks it, to the metal 3 of any other plate or wire

# xhigh_po precision resistor, 2 kOhm per square
XHIGH_WIDTH = 0.35            # the 0p35 device, which Magic extracts for a body 0.34 to 0.36 um wide
XHIGH_LENGTH_MIN = 0.50       # shortest body the kit's device generator draws
XHIGH_LICON_WIDTH = 0.19      # licon.1b
XHIGH_LICON_LENGTH = 2.0      # licon.1c
XHIGH_LICON_ENCLOSURE = 0.08  # licon.8a and li.5, on every side of the head contact as Magic draws it
URPM_ENCLOSURE = 0.20         # rpm.3, which Magic applies to urpm too
URPM_WIDTH = 1.27             # urpm.1a
XHIGH_PSDM_ENCLOSURE = 0.11   # rpm.4
XHIGH_NPC_ENCLOSURE = 0.095   # rpm.5
XHIGH_TAP_SPACE = 0.48        # poly.9, resistor to diffusion or tap

# the project's own guard-ring rule: contacts along a ring side at most this far apart
RING_CONTACT_GAP = 0.60


def snap(value):
    """The nearest point of the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    """The grid point at or above value."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)
