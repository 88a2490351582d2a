# ============================================================================
# test_stub_1.toml : inverter between two NAND5 of the same inputs
# ============================================================================

cell    = "test_stub_1"
about   = "two NAND5 of A1 to A5, Y and W, and an inverter of P onto Z"
inputs  = ["A1", "A2", "A3", "A4", "A5", "P"]
outputs = ["Y", "W"]

# Each input joins a gate of either NAND, so the trunks of A1 to A5 cross the
# inverter on five of the six tracks. P then has no access point with free
# tracks beside it and takes a Metal2 stub on the sixth.
devices = [
  # name     model           w      l      nf   drain   gate    source   bulk
  ["MP1",   "sg13_lv_pmos",  0.50,  0.13,  1,  "Y",    "A1",   "VDD",   "VDD"],
  ["MP2",   "sg13_lv_pmos",  0.50,  0.13,  1,  "Y",    "A2",   "VDD",   "VDD"],
  ["MP3",   "sg13_lv_pmos",  0.50,  0.13,  1,  "Y",    "A3",   "VDD",   "VDD"],
  ["MP4",   "sg13_lv_pmos",  0.50,  0.13,  1,  "Y",    "A4",   "VDD",   "VDD"],
  ["MP5",   "sg13_lv_pmos",  0.50,  0.13,  1,  "Y",    "A5",   "VDD",   "VDD"],
  ["MN1",   "sg13_lv_nmos",  0.74,  0.13,  1,  "Y",    "A1",   "N1",    "VSS"],
  ["MN2",   "sg13_lv_nmos",  0.74,  0.13,  1,  "N1",   "A2",   "N2",    "VSS"],
  ["MN3",   "sg13_lv_nmos",  0.74,  0.13,  1,  "N2",   "A3",   "N3",    "VSS"],
  ["MN4",   "sg13_lv_nmos",  0.74,  0.13,  1,  "N3",   "A4",   "N4",    "VSS"],
  ["MN5",   "sg13_lv_nmos",  0.74,  0.13,  1,  "N4",   "A5",   "VSS",   "VSS"],
  ["MP6",   "sg13_lv_pmos",  1.12,  0.13,  1,  "Z",    "P",    "VDD",   "VDD"],
  ["MN6",   "sg13_lv_nmos",  0.74,  0.13,  1,  "Z",    "P",    "VSS",   "VSS"],
  ["MP7",   "sg13_lv_pmos",  0.50,  0.13,  1,  "W",    "A1",   "VDD",   "VDD"],
  ["MP8",   "sg13_lv_pmos",  0.50,  0.13,  1,  "W",    "A2",   "VDD",   "VDD"],
  ["MP9",   "sg13_lv_pmos",  0.50,  0.13,  1,  "W",    "A3",   "VDD",   "VDD"],
  ["MP10",  "sg13_lv_pmos",  0.50,  0.13,  1,  "W",    "A4",   "VDD",   "VDD"],
  ["MP11",  "sg13_lv_pmos",  0.50,  0.13,  1,  "W",    "A5",   "VDD",   "VDD"],
  ["MN7",   "sg13_lv_nmos",  0.74,  0.13,  1,  "W",    "A1",   "M1",    "VSS"],
  ["MN8",   "sg13_lv_nmos",  0.74,  0.13,  1,  "M1",   "A2",   "M2",    "VSS"],
  ["MN9",   "sg13_lv_nmos",  0.74,  0.13,  1,  "M2",   "A3",   "M3",    "VSS"],
  ["MN10",  "sg13_lv_nmos",  0.74,  0.13,  1,  "M3",   "A4",   "M4",    "VSS"],
  ["MN11",  "sg13_lv_nmos",  0.74,  0.13,  1,  "M4",   "A5",   "VSS",   "VSS"],
]

[placement]
pmos = ["MP1", "MP2", "MP3", "MP4", "MP5", "MP6", "MP11", "MP10", "MP9", "MP8", "MP7"]
nmos = ["MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN11", "MN10", "MN9", "MN8", "MN7"]
