# ============================================================================
# garbled.toml : tree description with a TOML syntax error
# ============================================================================

lanes = 16

[[stage]]
modules = 8
clock   = "CK16
phase   = "straight"
