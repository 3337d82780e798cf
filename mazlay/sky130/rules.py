# drawing rules in um, named as in the kit's KLayout deck or, for the device
# rules that only Magic's full style checks, as in the Magic technology file

DIFF_WIDTH = 0.15                  # difftap.1
DIFF_SPACE = 0.27                  # difftap.3
NWELL_WIDTH = 0.84                 # nwell.1
NWELL_SPACE = 1.27                 # nwell.2a
NWELL_ENCLOSE_PDIFF = 0.18         # diff/tap.8
NWELL_ENCLOSE_NTAP = 0.18          # diff/tap.10
NWELL_SPACE_NDIFF = 0.34           # diff/tap.9
NWELL_SPACE_PTAP = 0.13            # diff/tap.11

POLY_WIDTH = 0.15                  # poly.1a
POLY_SPACE = 0.21                  # poly.2
POLY_SPACE_DIFF = 0.075            # poly.4
DIFF_EXTEND_GATE = 0.25            # poly.7
POLY_ENDCAP = 0.13                 # poly.8

IMPLANT_WIDTH = 0.38               # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38               # nsdm.1, psdm.1
IMPLANT_ENCLOSE_DIFF = 0.125       # nsd.5a, psd.5a

LICON_SIZE = 0.17                  # licon.1
LICON_SPACE = 0.17                 # licon.2
LICON_SPACE_NPC = 0.09             # licon.4
DIFF_ENCLOSE_LICON = 0.04          # licon.5a
DIFF_ENCLOSE_LICON_ONE_WAY = 0.06  # licon.5c
TAP_ENCLOSE_LICON_ONE_WAY = 0.12   # licon.7
POLY_ENCLOSE_LICON = 0.05          # licon.8
POLY_ENCLOSE_LICON_ONE_WAY = 0.08  # licon.8a
LICON_SPACE_GATE = 0.055           # licon.11
POLY_LICON_SPACE_DIFF = 0.19       # licon.14
POLY_LICON_SPACE_PDIFF = 0.235     # licon.9 + psdm.5a
NPC_ENCLOSE_POLY_LICON = 0.1       # the npc that Magic writes
NPC_WIDTH = 0.27                   # npc.1

POLY_RESISTOR_SPACE = 0.48         # poly.9
RESISTOR_WIDTH = 0.35              # P+ poly.1a
XPC_CONTACT_WIDTH_LI = 0.35        # licon.1b + 2 * li.5
XPC_CONTACT_LENGTH = 2.0           # licon.1c
XPC_EXTEND_RESISTOR = 2.16         # licon.1c + li.5
XPC_CONTACT_SPACE = 0.51           # licon.2c
URPM_WIDTH = 1.27                  # urpm.1a
URPM_SPACE = 0.84                  # urpm.2
URPM_ENCLOSE_RESISTOR = 0.2        # rpm.3
PSDM_ENCLOSE_RESISTOR = 0.11       # rpm.4
NPC_ENCLOSE_RESISTOR = 0.095       # rpm.5

LI_WIDTH = 0.17                    # li.1
LI_SPACE = 0.17                    # li.3
LI_ENCLOSE_LICON_ONE_WAY = 0.08    # li.5
LI_AREA = 0.0561                   # li.6

MCON_SIZE = 0.17                   # ct.1_a
MCON_SPACE = 0.19                  # ct.2

MET1_WIDTH = 0.14                  # m1.1
MET1_SPACE = 0.14                  # m1.2
MET1_ENCLOSE_MCON = 0.03           # 791_m1.4
MET1_ENCLOSE_MCON_ONE_WAY = 0.06   # m1.5
MET1_AREA = 0.083                  # m1.6

VIA_SIZE = 0.15                    # via.1a
VIA_SPACE = 0.17                   # via.2
MET1_ENCLOSE_VIA_ONE_WAY = 0.085   # via.5a
MET2_WIDTH = 0.14                  # m2.1
MET2_SPACE = 0.14                  # m2.2
MET2_ENCLOSE_VIA_ONE_WAY = 0.085   # m2.5
MET2_AREA = 0.0676                 # m2.6

VIA2_SIZE = 0.2                    # via2.1a
VIA2_SPACE = 0.2                   # via2.2
MET2_ENCLOSE_VIA2_ONE_WAY = 0.085  # via2.5
MET3_WIDTH = 0.3                   # m3.1
MET3_SPACE = 0.3                   # m3.2
MET3_ENCLOSE_VIA2 = 0.065          # m3.4
MET3_AREA = 0.24                   # m3.6
MET3_WIDE_SPACE = 0.4              # m3.3cd

VIA3_SIZE = 0.2                    # via3.1_a
VIA3_SPACE = 0.2                   # via3.2
MET3_ENCLOSE_VIA3 = 0.06           # via3.4
MET3_ENCLOSE_VIA3_ONE_WAY = 0.09   # via3.5
MET4_WIDTH = 0.3                   # m4.1
MET4_SPACE = 0.3                   # m4.2
MET4_WIDE_SPACE = 0.4              # m4.5ab
MET4_ENCLOSE_VIA3 = 0.065          # m4.3
MET4_AREA = 0.24                   # m4.4a

CAPM_WIDTH = 1.0                   # capm.1
CAPM_SPACE = 0.84                  # capm.2a
CAPM_PLATE_SPACE = 1.2             # capm.2b
MET3_ENCLOSE_CAPM = 0.14           # capm.3
CAPM_ENCLOSE_VIA3 = 0.14           # capm.4
CAPM_SPACE_VIA3 = 0.14             # capm.5
CAPM_ASPECT_MAX = 20.0             # capm.6
CAPM_SPACE_VIA2 = 0.14             # capm.8
CAPM_SPACE_MET3 = 1.34             # Magic's capm.11

LATCHUP_TAP_DISTANCE = 15.0        # LU.2, LU.3
