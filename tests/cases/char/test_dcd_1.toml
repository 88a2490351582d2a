# ============================================================================
# test_dcd_1.toml : transparent latch and crossed inverters, for characteriser tests
# ============================================================================

cell    = "test_dcd_1"
about   = "transparent latch and crossed inverters, for characteriser tests"
inputs  = ["A", "AN"]
outputs = ["Y", "YN"]

devices = [
  ["MPL0", "sg13_lv_pmos", 1.12, 0.13, 1, "LPX", "A", "VDD", "VDD"],
  ["MPL1", "sg13_lv_pmos", 1.12, 0.13, 1, "LX", "VSS", "LPX", "VDD"],
  ["MNL1", "sg13_lv_nmos", 0.78, 0.13, 1, "LX", "VDD", "LNX", "VSS"],
  ["MNL0", "sg13_lv_nmos", 0.78, 0.13, 1, "LNX", "A", "VSS", "VSS"],
  ["MPL2", "sg13_lv_pmos", 1.12, 0.13, 1, "LPXN", "AN", "VDD", "VDD"],
  ["MPL3", "sg13_lv_pmos", 1.12, 0.13, 1, "LXN", "VSS", "LPXN", "VDD"],
  ["MNL3", "sg13_lv_nmos", 0.78, 0.13, 1, "LXN", "VDD", "LNXN", "VSS"],
  ["MNL2", "sg13_lv_nmos", 0.78, 0.13, 1, "LNXN", "AN", "VSS", "VSS"],
  ["MPL4", "sg13_lv_pmos", 0.15, 0.13, 1, "LKPX", "LXN", "VDD", "VDD"],
  ["MPL5", "sg13_lv_pmos", 0.15, 0.13, 1, "LX", "LXN", "LKPX", "VDD"],
  ["MNL4", "sg13_lv_nmos", 0.15, 0.13, 1, "LX", "LXN", "LKNX", "VSS"],
  ["MNL5", "sg13_lv_nmos", 0.15, 0.13, 1, "LKNX", "LXN", "VSS", "VSS"],
  ["MPL6", "sg13_lv_pmos", 0.15, 0.13, 1, "LKPXN", "LX", "VDD", "VDD"],
  ["MPL7", "sg13_lv_pmos", 0.15, 0.13, 1, "LXN", "LX", "LKPXN", "VDD"],
  ["MNL6", "sg13_lv_nmos", 0.15, 0.13, 1, "LXN", "LX", "LKNXN", "VSS"],
  ["MNL7", "sg13_lv_nmos", 0.15, 0.13, 1, "LKNXN", "LX", "VSS", "VSS"],
  ["MPL8", "sg13_lv_pmos", 1.12, 0.13, 1, "L", "LX", "VDD", "VDD"],
  ["MNL8", "sg13_lv_nmos", 0.74, 0.13, 1, "L", "LX", "VSS", "VSS"],
  ["MPL9", "sg13_lv_pmos", 1.12, 0.13, 1, "LN", "LXN", "VDD", "VDD"],
  ["MNL9", "sg13_lv_nmos", 0.74, 0.13, 1, "LN", "LXN", "VSS", "VSS"],
  ["MP10", "sg13_lv_pmos", 1.12, 0.13, 1, "Y", "LN", "VDD", "VDD"],
  ["MN10", "sg13_lv_nmos", 0.74, 0.13, 1, "Y", "LN", "VSS", "VSS"],
  ["MP11", "sg13_lv_pmos", 1.12, 0.13, 1, "YN", "L", "VDD", "VDD"],
  ["MN11", "sg13_lv_nmos", 0.74, 0.13, 1, "YN", "L", "VSS", "VSS"],
]

[placement]
pmos = ["MPL0", "MPL1", "MPL2", "MPL3", "MPL4", "MPL5", "MPL6", "MPL7", "MPL8", "MPL9", "MP10", "MP11"]
nmos = ["MNL1", "MNL0", "MNL3", "MNL2", "MNL4", "MNL5", "MNL6", "MNL7", "MNL8", "MNL9", "MN10", "MN11"]

[function]
pairs = [["A", "AN"], ["Y", "YN"]]

[function.outputs]
Y  = "A"
YN = "!A"
