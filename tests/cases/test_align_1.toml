# ============================================================================
# test_align_1.toml : rows whose breaks line up in one orientation only
# ============================================================================

cell    = "test_align_1"
about   = "three gates; the PMOS row must break after the first, the NMOS row may break after the first or the second"
inputs  = ["A", "B", "C"]
outputs = ["Y1", "Y2", "Y3"]

devices = [
  # name   model           w     l     nf  drain  gate  source  bulk
  ["MP0", "sg13_lv_pmos",  1.12, 0.13, 1, "Y1",  "A",   "VDD",  "VDD"],
  ["MP1", "sg13_lv_pmos",  1.12, 0.13, 1, "Y2",  "B",   "P1",   "VDD"],
  ["MP2", "sg13_lv_pmos",  1.12, 0.13, 1, "P1",  "C",   "VDD",  "VDD"],
  ["MN0", "sg13_lv_nmos",  0.74, 0.13, 1, "Y1",  "A",   "VSS",  "VSS"],
  ["MN1", "sg13_lv_nmos",  0.74, 0.13, 1, "Y2",  "B",   "VSS",  "VSS"],
  ["MN2", "sg13_lv_nmos",  0.74, 0.13, 1, "Y3",  "C",   "VSS",  "VSS"],
]

[placement]
pmos = ["MP0", "MP1", "MP2"]
nmos = ["MN0", "MN1", "MN2"]
