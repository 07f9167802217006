# ==============================================================================
# sky130_layers.py  sky130A GDS layer numbers of the drawing scripts
# ==============================================================================
"""Layer and datatype pairs from the kit's libs.tech/klayout/tech/sky130A.map."""

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
VIA1       = (68, 44)
MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
VIA3       = (70, 44)
MET4       = (71, 20)
CAPM       = (89, 44)
NSDM       = (93, 44)
PSDM       = (94, 20)
NPC        = (95, 20)
LVTN       = (125, 44)
BOUNDARY   = (235, 4)
MET1_LABEL = (68, 5)
MET1_PIN   = (68, 16)
