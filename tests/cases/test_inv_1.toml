# ============================================================================
# test_inv_1.toml : two-device inverter drawn by the readback test
# ============================================================================

cell    = "test_inv_1"
about   = "inverter, Y = !A"
inputs  = ["A"]
outputs = ["Y"]

devices = [
  # name   model           w     l     nf  drain  gate  source  bulk
  ["MP0", "sg13_lv_pmos",  1.12, 0.13, 1, "Y",   "A",   "VDD",  "VDD"],
  ["MN0", "sg13_lv_nmos",  0.74, 0.13, 1, "Y",   "A",   "VSS",  "VSS"],
]

[placement]
pmos = ["MP0"]
nmos = ["MN0"]
