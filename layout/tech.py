"""sky130A layer numbers (GDS layer, datatype) used by the kedgegain layout scripts.

Read from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map and the cifoutput section of
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech. Rule values live beside the device code that
uses them, each with the rule's name from the kit's KLayout deck (libs.tech/klayout/drc); the
contact, via and metal rules that both use are written once, in layout/mos.py, and
layout/passives.py reads them from there.
"""

# drawing layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)        # active area of transistors (and diffusion resistors)
TAP = (65, 44)         # well and substrate taps
POLY = (66, 20)
LICON = (66, 44)       # contact from diff/tap/poly to li1
NPC = (95, 20)         # nitride poly cut, around poly licons and over poly resistor heads
NSDM = (93, 44)        # n+ implant
PSDM = (94, 20)        # p+ implant
LVTN = (125, 44)       # low-V_T implant (nfet_01v8_lvt, pfet_01v8_lvt)
HVTP = (78, 44)        # high-V_T PMOS implant (the plain pfet_01v8 carries none)
HVI = (75, 20)         # thick oxide (3.3 V devices: nfet_03v3_nvt)
HVNTM = (125, 20)      # high-voltage n-tip implant, around thick-oxide NMOS diffusion
LVID = (81, 60)        # native device marker (nfet_03v3_nvt)
RPM = (86, 20)         # poly resistor implant (res_high_po)
URPM = (79, 20)        # ultra-high poly resistor implant (res_xhigh_po, unused)
POLYRES = (66, 13)     # poly resistor id (the resistor body)
CAPM = (89, 44)        # MIM capacitor top plate (cap_mim_m3_1: between met3 and capm)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
BOUNDARY = (235, 4)

# text labels and pins (label the ports of the top cell on metal)
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)
LI1_PIN = (67, 16)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)
MET3_PIN = (70, 16)
MET4_PIN = (71, 16)
