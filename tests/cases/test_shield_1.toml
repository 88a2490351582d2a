# ============================================================================
# test_shield_1.toml : inverter pairs whose middle nets overlap
# ============================================================================

cell    = "test_shield_1"
about   = "pseudo-differential buffer with two outputs, Y and Z follow A"
inputs  = ["A", "AN"]
outputs = ["Y", "YN", "Z", "ZN"]

# X drives the inverters right of the input pair and XN one more at the left
# end, so their trunks overlap over the four middle inverters. Kept apart,
# they lie tracks apart, and a rail shield fills a free track between them.
devices = [
  # name   model           w     l     nf  drain  gate  source  bulk
  ["MP0", "sg13_lv_pmos",  1.12, 0.13, 1, "X",   "A",   "VDD",  "VDD"],
  ["MN0", "sg13_lv_nmos",  0.74, 0.13, 1, "X",   "A",   "VSS",  "VSS"],
  ["MP1", "sg13_lv_pmos",  1.12, 0.13, 1, "XN",  "AN",  "VDD",  "VDD"],
  ["MN1", "sg13_lv_nmos",  0.74, 0.13, 1, "XN",  "AN",  "VSS",  "VSS"],
  ["MP2", "sg13_lv_pmos",  1.12, 0.13, 1, "Y",   "X",   "VDD",  "VDD"],
  ["MN2", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "X",   "VSS",  "VSS"],
  ["MP3", "sg13_lv_pmos",  1.12, 0.13, 1, "YN",  "XN",  "VDD",  "VDD"],
  ["MN3", "sg13_lv_nmos",  0.74, 0.13, 1, "YN",  "XN",  "VSS",  "VSS"],
  ["MP4", "sg13_lv_pmos",  1.12, 0.13, 1, "Z",   "X",   "VDD",  "VDD"],
  ["MN4", "sg13_lv_nmos",  0.74, 0.13, 1, "Z",   "X",   "VSS",  "VSS"],
  ["MP5", "sg13_lv_pmos",  1.12, 0.13, 1, "ZN",  "XN",  "VDD",  "VDD"],
  ["MN5", "sg13_lv_nmos",  0.74, 0.13, 1, "ZN",  "XN",  "VSS",  "VSS"],
]

[placement]
pmos  = ["MP5", "MP0", "MP1", "MP2", "MP3", "MP4"]
nmos  = ["MN5", "MN0", "MN1", "MN2", "MN3", "MN4"]
apart = [["X", "XN"]]
