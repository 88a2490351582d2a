# ============================================================================
# constraint.sdc : clocks of the edtree build
# ============================================================================
# The full-rate clock pair enters at CK and CKN at 3 Gb/s, the binding rate
# at tt (specification, rate rows), so CK1 is a 3 GHz clock. Each leg is its
# own clock, CKN half a period after CK, because every cell of the build
# times from both legs (architecture section 2.5). Every divider's outputs
# are generated clocks of the leg that its CK pin receives; the delay cells,
# td1 cells and buffers pass clocks on through their arcs. The capture phase
# of each stage is in the netlist itself: a crossed stage receives the
# negative leg on its CK pin (block/tree.toml, [[stage]] phase).

set period 0.3333
create_clock -name ck  -period $period -waveform [list 0 [expr { $period / 2 }]] [get_ports CK]
create_clock -name ckn -period $period -waveform [list [expr { $period / 2 }] $period] [get_ports CKN]

# Dividers: each output pair toggles on the rising edge of its CK pin
foreach divider {dccd_a23_div dccd_b3_div div8 div16 \
                 dccd_dummy_a1 dccd_dummy_b1 dccd_dummy_b2 dccd_dummy_b3} {
  create_generated_clock -name ${divider}_q -source [get_pins $divider/CK] -divide_by 2 \
    [get_pins $divider/Q]
  create_generated_clock -name ${divider}_qn -source [get_pins $divider/CK] -divide_by 2 -invert \
    [get_pins $divider/QN]
}

# The 16 lanes come from a source on the R/16 clock pair, which leaves the
# block at CK16 and CK16N; the serial pair leaves at Q and QN.
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
