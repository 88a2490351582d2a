# ============================================================================
# test_td1_1.toml : two transparent latches, for characteriser tests
# ============================================================================

cell    = "test_td1_1"
about   = "two transparent latches, for characteriser tests"
inputs  = ["A", "AN"]
outputs = ["Y", "YN"]

devices = [
  ["MPF0", "sg13_lv_pmos", 1.12, 0.13, 1, "FPX", "A", "VDD", "VDD"],
  ["MPF1", "sg13_lv_pmos", 1.12, 0.13, 1, "FX", "VSS", "FPX", "VDD"],
  ["MNF1", "sg13_lv_nmos", 0.78, 0.13, 1, "FX", "VDD", "FNX", "VSS"],
  ["MNF0", "sg13_lv_nmos", 0.78, 0.13, 1, "FNX", "A", "VSS", "VSS"],
  ["MPF2", "sg13_lv_pmos", 1.12, 0.13, 1, "FPXN", "AN", "VDD", "VDD"],
  ["MPF3", "sg13_lv_pmos", 1.12, 0.13, 1, "FXN", "VSS", "FPXN", "VDD"],
  ["MNF3", "sg13_lv_nmos", 0.78, 0.13, 1, "FXN", "VDD", "FNXN", "VSS"],
  ["MNF2", "sg13_lv_nmos", 0.78, 0.13, 1, "FNXN", "AN", "VSS", "VSS"],
  ["MPF4", "sg13_lv_pmos", 0.15, 0.13, 1, "FKPX", "FXN", "VDD", "VDD"],
  ["MPF5", "sg13_lv_pmos", 0.15, 0.13, 1, "FX", "FXN", "FKPX", "VDD"],
  ["MNF4", "sg13_lv_nmos", 0.15, 0.13, 1, "FX", "FXN", "FKNX", "VSS"],
  ["MNF5", "sg13_lv_nmos", 0.15, 0.13, 1, "FKNX", "FXN", "VSS", "VSS"],
  ["MPF6", "sg13_lv_pmos", 0.15, 0.13, 1, "FKPXN", "FX", "VDD", "VDD"],
  ["MPF7", "sg13_lv_pmos", 0.15, 0.13, 1, "FXN", "FX", "FKPXN", "VDD"],
  ["MNF6", "sg13_lv_nmos", 0.15, 0.13, 1, "FXN", "FX", "FKNXN", "VSS"],
  ["MNF7", "sg13_lv_nmos", 0.15, 0.13, 1, "FKNXN", "FX", "VSS", "VSS"],
  ["MPF8", "sg13_lv_pmos", 1.12, 0.13, 1, "M", "FX", "VDD", "VDD"],
  ["MNF8", "sg13_lv_nmos", 0.74, 0.13, 1, "M", "FX", "VSS", "VSS"],
  ["MPF9", "sg13_lv_pmos", 1.12, 0.13, 1, "MN", "FXN", "VDD", "VDD"],
  ["MNF9", "sg13_lv_nmos", 0.74, 0.13, 1, "MN", "FXN", "VSS", "VSS"],
  ["MPL0", "sg13_lv_pmos", 1.12, 0.13, 1, "LPX", "M", "VDD", "VDD"],
  ["MPL1", "sg13_lv_pmos", 1.12, 0.13, 1, "LX", "VSS", "LPX", "VDD"],
  ["MNL1", "sg13_lv_nmos", 0.78, 0.13, 1, "LX", "VDD", "LNX", "VSS"],
  ["MNL0", "sg13_lv_nmos", 0.78, 0.13, 1, "LNX", "M", "VSS", "VSS"],
  ["MPL2", "sg13_lv_pmos", 1.12, 0.13, 1, "LPXN", "MN", "VDD", "VDD"],
  ["MPL3", "sg13_lv_pmos", 1.12, 0.13, 1, "LXN", "VSS", "LPXN", "VDD"],
  ["MNL3", "sg13_lv_nmos", 0.78, 0.13, 1, "LXN", "VDD", "LNXN", "VSS"],
  ["MNL2", "sg13_lv_nmos", 0.78, 0.13, 1, "LNXN", "MN", "VSS", "VSS"],
  ["MPL4", "sg13_lv_pmos", 0.15, 0.13, 1, "LKPX", "LXN", "VDD", "VDD"],
  ["MPL5", "sg13_lv_pmos", 0.15, 0.13, 1, "LX", "LXN", "LKPX", "VDD"],
  ["MNL4", "sg13_lv_nmos", 0.15, 0.13, 1, "LX", "LXN", "LKNX", "VSS"],
  ["MNL5", "sg13_lv_nmos", 0.15, 0.13, 1, "LKNX", "LXN", "VSS", "VSS"],
  ["MPL6", "sg13_lv_pmos", 0.15, 0.13, 1, "LKPXN", "LX", "VDD", "VDD"],
  ["MPL7", "sg13_lv_pmos", 0.15, 0.13, 1, "LXN", "LX", "LKPXN", "VDD"],
  ["MNL6", "sg13_lv_nmos", 0.15, 0.13, 1, "LXN", "LX", "LKNXN", "VSS"],
  ["MNL7", "sg13_lv_nmos", 0.15, 0.13, 1, "LKNXN", "LX", "VSS", "VSS"],
  ["MPL8", "sg13_lv_pmos", 1.12, 0.13, 1, "Y", "LX", "VDD", "VDD"],
  ["MNL8", "sg13_lv_nmos", 0.74, 0.13, 1, "Y", "LX", "VSS", "VSS"],
  ["MPL9", "sg13_lv_pmos", 1.12, 0.13, 1, "YN", "LXN", "VDD", "VDD"],
  ["MNL9", "sg13_lv_nmos", 0.74, 0.13, 1, "YN", "LXN", "VSS", "VSS"],
]

[placement]
pmos = ["MPF0", "MPF1", "MPF2", "MPF3", "MPF4", "MPF5", "MPF6", "MPF7", "MPF8", "MPF9", "MPL0", "MPL1", "MPL2", "MPL3", "MPL4", "MPL5", "MPL6", "MPL7", "MPL8", "MPL9"]
nmos = ["MNF1", "MNF0", "MNF3", "MNF2", "MNF4", "MNF5", "MNF6", "MNF7", "MNF8", "MNF9", "MNL1", "MNL0", "MNL3", "MNL2", "MNL4", "MNL5", "MNL6", "MNL7", "MNL8", "MNL9"]

[function]
pairs = [["A", "AN"], ["Y", "YN"]]

[function.outputs]
Y  = "A"
YN = "!A"
