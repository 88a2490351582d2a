# ============================================================================
# cell_without_pins.toml : refused tree description
# ============================================================================

# Lane k of D is bit k of each 16-bit word in time, and lane 0 leaves first.
# Stage 4 picks serial position p by bit 0 of p, stage 3 by bit 1, stage 2
# by bit 2 and stage 1 by bit 3. Lane k therefore enters stage-1 module
# 4*k[0] + 2*k[1] + k[2], at D0 for k < 8 and at D1 otherwise, and module i
# of stage s+1 takes D0 from module 2i and D1 from module 2i+1 of stage s.
lanes = 16

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

# A crossed stage gets the negative leg of its line on every CK pin and the
# positive leg on every CKN pin, so it captures on the opposite phase. The
# kit build keeps the module counts and clocks each stage from its own
# divider instead.
[[stage]]
modules = 8
clock   = "CK16"
phase   = "straight"

[[stage]]
modules = 4
clock   = "ck8"
phase   = "straight"

[[stage]]
modules = 2
clock   = "ck3"
phase   = "straight"

[[stage]]
modules = 1
clock   = "ck2_td2"
phase   = "crossed"

[retimer]
clock = "ck1_td2b"
phase = "crossed"

# Clock pins inside each 2:1 module, against the module's own clock
[module]
ffa = "straight"
ffb = "straight"
lat = "crossed"
td1 = "straight"

# ----------------------------------------------------------------------------
# Delay-compensated clock distributor
# ----------------------------------------------------------------------------

# Each path is level a, level b and one buffer per leg. One level-a divider
# serves CK2 and CK3, so CK3 always changes on CK2's rising edges.
[distributor]
input          = "CK"
ck1            = ["delay",   "delay",   "buffer"]
ck2            = ["divider", "delay",   "buffer"]
ck3            = ["divider", "divider", "buffer"]
shared_level_a = ["ck2", "ck3"]

# Every level-a output must drive one divider clock input and one delay-cell
# input, and every level-b output one buffer and one divider.
[distributor.dummy_dividers]
dccd_a1  = 1
dccd_a23 = 0
dccd_b1  = 1
dccd_b2  = 1
dccd_b3  = 1

# ----------------------------------------------------------------------------
# Clock lines
# ----------------------------------------------------------------------------

# Each td2 line is one td2 cell from its source to its own pair.
[[line]]
name     = "ck2_td2"
from     = "ck2"
role     = "td2"
instance = "s4_td2"

[[line]]
name     = "ck1_td2a"
from     = "ck1"
role     = "td2"
instance = "s5_td2a"

[[line]]
name     = "ck1_td2b"
from     = "ck1_td2a"
role     = "td2"
instance = "s5_td2b"

# The R/16 line is the CK16/CK16N port pair itself, so the lane source and
# stage 1 share one net.
[[divider]]
name   = "div8"
clock  = "ck3"
output = "ck8"
buffer = "buffer_r8"

[[divider]]
name   = "div16"
clock  = "ck8"
output = "CK16"
buffer = "buffer_r16"

# ----------------------------------------------------------------------------
# Dummy loads
# ----------------------------------------------------------------------------

# CK3 clocks two stage-3 modules and div8. CK1 and CK2 each feed one td2,
# whose input stands for one td1, so each carries the rest of CK3's sinks
# with CK3's phases.
[[load]]
name  = "dccd_load1"
line  = "ck1"
cells = [
  { role = "flipflop", count = 5, phase = "straight" },
  { role = "latch",    count = 2, phase = "crossed" },
  { role = "td1",      count = 1, phase = "straight" },
]

[[load]]
name  = "dccd_load2"
line  = "ck2"
cells = [
  { role = "flipflop", count = 5, phase = "straight" },
  { role = "latch",    count = 2, phase = "crossed" },
  { role = "td1",      count = 1, phase = "straight" },
]

# The first td2 of stage 5 sees the load of stage 4's td2: the flip-flops
# and latch of the stage-4 module with their phases, and the second td2 in
# place of its td1.
[[load]]
name  = "s5_load"
line  = "ck1_td2a"
cells = [
  { role = "flipflop", count = 2, phase = "crossed" },
  { role = "latch",    count = 1, phase = "straight" },
]

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

# Buffers are sized for their lines: about 66 fF of pins per leg on CK3,
# about 120 fF on ck8 and about 220 fF plus the lane source on CK16.
[build.edtree]
kind       = "compensated"
module     = "edtree_ser16"
flipflop   = "edtree_dff_1"
latch      = "edtree_dlat_1"
selector   = "sg13g2_mux2_1"
td1        = "edtree_td1_1"
td2        = "edtree_td2_1"
delay      = "edtree_dcd_1"
divider    = "edtree_dff_1"
buffer     = "sg13g2_buf_8"
buffer_r8  = "sg13g2_buf_8"
buffer_r16 = "sg13g2_buf_16"
gaps       = ["edtree_td2_1"]

[build.kit]
kind     = "conventional"
module   = "kit_ser16"
flipflop = "sg13g2_dfrbp_1"
latch    = "sg13g2_dlhq_1"
selector = "sg13g2_mux2_1"
divider  = "sg13g2_dfrbp_1"
