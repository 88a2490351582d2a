# ============================================================================
# test_dff_1.toml : flip-flop from two latches, for characteriser tests
# ============================================================================

cell    = "test_dff_1"
about   = "flip-flop from two latches, for characteriser tests"
inputs  = ["D", "DN", "CK", "CKN"]
outputs = ["Q", "QN"]

devices = [
  ["MPM0", "sg13_lv_pmos", 1.12, 0.13, 1, "MPX", "D", "VDD", "VDD"],
  ["MPM1", "sg13_lv_pmos", 1.12, 0.13, 1, "MX", "CK", "MPX", "VDD"],
  ["MNM1", "sg13_lv_nmos", 0.78, 0.13, 1, "MX", "CKN", "MNX", "VSS"],
  ["MNM0", "sg13_lv_nmos", 0.78, 0.13, 1, "MNX", "D", "VSS", "VSS"],
  ["MPM2", "sg13_lv_pmos", 1.12, 0.13, 1, "MPXN", "DN", "VDD", "VDD"],
  ["MPM3", "sg13_lv_pmos", 1.12, 0.13, 1, "MXN", "CK", "MPXN", "VDD"],
  ["MNM3", "sg13_lv_nmos", 0.78, 0.13, 1, "MXN", "CKN", "MNXN", "VSS"],
  ["MNM2", "sg13_lv_nmos", 0.78, 0.13, 1, "MNXN", "DN", "VSS", "VSS"],
  ["MPM4", "sg13_lv_pmos", 0.15, 0.13, 1, "MKPX", "MXN", "VDD", "VDD"],
  ["MPM5", "sg13_lv_pmos", 0.15, 0.13, 1, "MX", "MXN", "MKPX", "VDD"],
  ["MNM4", "sg13_lv_nmos", 0.15, 0.13, 1, "MX", "MXN", "MKNX", "VSS"],
  ["MNM5", "sg13_lv_nmos", 0.15, 0.13, 1, "MKNX", "MXN", "VSS", "VSS"],
  ["MPM6", "sg13_lv_pmos", 0.15, 0.13, 1, "MKPXN", "MX", "VDD", "VDD"],
  ["MPM7", "sg13_lv_pmos", 0.15, 0.13, 1, "MXN", "MX", "MKPXN", "VDD"],
  ["MNM6", "sg13_lv_nmos", 0.15, 0.13, 1, "MXN", "MX", "MKNXN", "VSS"],
  ["MNM7", "sg13_lv_nmos", 0.15, 0.13, 1, "MKNXN", "MX", "VSS", "VSS"],
  ["MPM8", "sg13_lv_pmos", 1.12, 0.13, 1, "M", "MX", "VDD", "VDD"],
  ["MNM8", "sg13_lv_nmos", 0.74, 0.13, 1, "M", "MX", "VSS", "VSS"],
  ["MPM9", "sg13_lv_pmos", 1.12, 0.13, 1, "MN", "MXN", "VDD", "VDD"],
  ["MNM9", "sg13_lv_nmos", 0.74, 0.13, 1, "MN", "MXN", "VSS", "VSS"],
  ["MPS0", "sg13_lv_pmos", 1.12, 0.13, 1, "SPX", "M", "VDD", "VDD"],
  ["MPS1", "sg13_lv_pmos", 1.12, 0.13, 1, "SX", "CKN", "SPX", "VDD"],
  ["MNS1", "sg13_lv_nmos", 0.78, 0.13, 1, "SX", "CK", "SNX", "VSS"],
  ["MNS0", "sg13_lv_nmos", 0.78, 0.13, 1, "SNX", "M", "VSS", "VSS"],
  ["MPS2", "sg13_lv_pmos", 1.12, 0.13, 1, "SPXN", "MN", "VDD", "VDD"],
  ["MPS3", "sg13_lv_pmos", 1.12, 0.13, 1, "SXN", "CKN", "SPXN", "VDD"],
  ["MNS3", "sg13_lv_nmos", 0.78, 0.13, 1, "SXN", "CK", "SNXN", "VSS"],
  ["MNS2", "sg13_lv_nmos", 0.78, 0.13, 1, "SNXN", "MN", "VSS", "VSS"],
  ["MPS4", "sg13_lv_pmos", 0.15, 0.13, 1, "SKPX", "SXN", "VDD", "VDD"],
  ["MPS5", "sg13_lv_pmos", 0.15, 0.13, 1, "SX", "SXN", "SKPX", "VDD"],
  ["MNS4", "sg13_lv_nmos", 0.15, 0.13, 1, "SX", "SXN", "SKNX", "VSS"],
  ["MNS5", "sg13_lv_nmos", 0.15, 0.13, 1, "SKNX", "SXN", "VSS", "VSS"],
  ["MPS6", "sg13_lv_pmos", 0.15, 0.13, 1, "SKPXN", "SX", "VDD", "VDD"],
  ["MPS7", "sg13_lv_pmos", 0.15, 0.13, 1, "SXN", "SX", "SKPXN", "VDD"],
  ["MNS6", "sg13_lv_nmos", 0.15, 0.13, 1, "SXN", "SX", "SKNXN", "VSS"],
  ["MNS7", "sg13_lv_nmos", 0.15, 0.13, 1, "SKNXN", "SX", "VSS", "VSS"],
  ["MPS8", "sg13_lv_pmos", 1.12, 0.13, 1, "Q", "SX", "VDD", "VDD"],
  ["MNS8", "sg13_lv_nmos", 0.74, 0.13, 1, "Q", "SX", "VSS", "VSS"],
  ["MPS9", "sg13_lv_pmos", 1.12, 0.13, 1, "QN", "SXN", "VDD", "VDD"],
  ["MNS9", "sg13_lv_nmos", 0.74, 0.13, 1, "QN", "SXN", "VSS", "VSS"],
]

[placement]
pmos = ["MPM0", "MPM1", "MPM2", "MPM3", "MPM4", "MPM5", "MPM6", "MPM7", "MPM8", "MPM9", "MPS0", "MPS1", "MPS2", "MPS3", "MPS4", "MPS5", "MPS6", "MPS7", "MPS8", "MPS9"]
nmos = ["MNM1", "MNM0", "MNM3", "MNM2", "MNM4", "MNM5", "MNM6", "MNM7", "MNM8", "MNM9", "MNS1", "MNS0", "MNS3", "MNS2", "MNS4", "MNS5", "MNS6", "MNS7", "MNS8", "MNS9"]

[function]
pairs   = [["D", "DN"], ["CK", "CKN"], ["Q", "QN"]]
storage = "flip_flop"
clock   = "CK"
data    = "D"

[function.outputs]
Q  = "IQ"
QN = "!IQ"
