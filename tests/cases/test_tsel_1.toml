# ============================================================================
# test_tsel_1.toml : clocked-inverter selector half, not routable in columns
# ============================================================================

cell    = "test_tsel_1"
about   = "selector half from two clocked inverters"
inputs  = ["A", "B", "S", "SN"]
outputs = ["Y"]

devices = [
  # name   model           w     l     nf  drain  gate  source  bulk
  ["MP0", "sg13_lv_pmos",  1.12, 0.13, 1, "PA",  "A",   "VDD",  "VDD"],
  ["MP1", "sg13_lv_pmos",  1.12, 0.13, 1, "X",   "SN",  "PA",   "VDD"],
  ["MN1", "sg13_lv_nmos",  0.55, 0.13, 1, "X",   "S",   "NA",   "VSS"],
  ["MN0", "sg13_lv_nmos",  0.55, 0.13, 1, "NA",  "A",   "VSS",  "VSS"],
  ["MP3", "sg13_lv_pmos",  1.12, 0.13, 1, "X",   "S",   "PB",   "VDD"],
  ["MP2", "sg13_lv_pmos",  1.12, 0.13, 1, "PB",  "B",   "VDD",  "VDD"],
  ["MN3", "sg13_lv_nmos",  0.55, 0.13, 1, "X",   "SN",  "NB",   "VSS"],
  ["MN2", "sg13_lv_nmos",  0.55, 0.13, 1, "NB",  "B",   "VSS",  "VSS"],
  ["MP4", "sg13_lv_pmos",  1.12, 0.13, 1, "Y",   "X",   "VDD",  "VDD"],
  ["MN4", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "X",   "VSS",  "VSS"],
]

[placement]
pmos = ["MP0", "MP1", "MP3", "MP2", "MP4"]
nmos = ["MN0", "MN1", "MN3", "MN2", "MN4"]
