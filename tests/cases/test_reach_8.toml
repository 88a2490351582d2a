# ============================================================================
# test_reach_8.toml : tied gate 8 columns from its rail contact
# ============================================================================

cell    = "test_reach_8"
about   = "pseudo-NMOS NAND7, Y = !(A0 & ... & A6)"
inputs  = ["A0", "A1", "A2", "A3", "A4", "A5", "A6"]
outputs = ["Y"]

# MP0's gate pad has MN0's pad below it, so it can reach VSS only over Metal2.
# The one VSS contact with no PMOS diffusion above it is right of the last
# NMOS, 8 columns from the pad: at the reach, so it is drawn.
devices = [
  # name   model           w     l     nf  drain  gate   source  bulk
  ["MP0", "sg13_lv_pmos",  0.50, 0.13, 1, "Y",   "VSS", "VDD",  "VDD"],
  ["MN0", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "A0",  "N1",   "VSS"],
  ["MN1", "sg13_lv_nmos",  0.74, 0.13, 1, "N1",  "A1",  "N2",   "VSS"],
  ["MN2", "sg13_lv_nmos",  0.74, 0.13, 1, "N2",  "A2",  "N3",   "VSS"],
  ["MN3", "sg13_lv_nmos",  0.74, 0.13, 1, "N3",  "A3",  "N4",   "VSS"],
  ["MN4", "sg13_lv_nmos",  0.74, 0.13, 1, "N4",  "A4",  "N5",   "VSS"],
  ["MN5", "sg13_lv_nmos",  0.74, 0.13, 1, "N5",  "A5",  "N6",   "VSS"],
  ["MN6", "sg13_lv_nmos",  0.74, 0.13, 1, "N6",  "A6",  "VSS",  "VSS"],
]

[placement]
pmos = ["MP0", "", "", "", "", "", ""]
nmos = ["MN0", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6"]
