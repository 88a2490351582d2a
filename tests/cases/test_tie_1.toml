# ============================================================================
# test_tie_1.toml : gates tied to a rail, by strap and over Metal2
# ============================================================================

cell    = "test_tie_1"
about   = "pseudo-NMOS NAND2 with a pass device and off dummies, Y = !(A & B)"
inputs  = ["A", "B"]
outputs = ["Y", "Z"]

# MP0's gate pad has MN0's pad below it, so it reaches VSS over Metal2 at the
# contact right of MN1, where no PMOS diffusion is above. MN2's pad has no
# PMOS above and is strapped up to VDD; MP1 and MN3 are off and strapped to
# their own rails.
devices = [
  # name   model           w     l     nf  drain  gate   source  bulk
  ["MP0", "sg13_lv_pmos",  0.50, 0.13, 1, "Y",   "VSS", "VDD",  "VDD"],
  ["MN0", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "A",   "N1",   "VSS"],
  ["MN1", "sg13_lv_nmos",  0.74, 0.13, 1, "N1",  "B",   "VSS",  "VSS"],
  ["MN2", "sg13_lv_nmos",  0.74, 0.13, 1, "Z",   "VDD", "Y",    "VSS"],
  ["MP1", "sg13_lv_pmos",  0.50, 0.13, 1, "Z",   "VDD", "VDD",  "VDD"],
  ["MN3", "sg13_lv_nmos",  0.74, 0.13, 1, "Z",   "VSS", "VSS",  "VSS"],
]

[placement]
pmos = ["MP1", "",    "MP0", ""]
nmos = ["MN3", "MN2", "MN0", "MN1"]
