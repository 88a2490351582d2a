# ============================================================================
# test_tie_2.toml : tied gate between two rail contacts at unequal distance
# ============================================================================

cell    = "test_tie_2"
about   = "pseudo-NMOS, Y = !(L | A & B & C)"
inputs  = ["L", "A", "B", "C"]
outputs = ["Y"]

# MP0's gate pad has MN0's pad below it, so it reaches VSS over Metal2. The
# VSS contacts at both ends have no PMOS diffusion above them; the left one
# is three columns from the pad and the right one four.
devices = [
  # name   model           w     l     nf  drain  gate   source  bulk
  ["MP0", "sg13_lv_pmos",  0.50, 0.13, 1, "Y",   "VSS", "VDD",  "VDD"],
  ["ML0", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "L",   "VSS",  "VSS"],
  ["MN0", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "A",   "N1",   "VSS"],
  ["MN1", "sg13_lv_nmos",  0.74, 0.13, 1, "N1",  "B",   "N2",   "VSS"],
  ["MN2", "sg13_lv_nmos",  0.74, 0.13, 1, "N2",  "C",   "VSS",  "VSS"],
]

[placement]
pmos = ["",    "MP0", "",    ""]
nmos = ["ML0", "MN0", "MN1", "MN2"]
