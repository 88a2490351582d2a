# ============================================================================
# constraint.sdc : clocks of the edtree build
# ============================================================================
# 3 Gb/s at tt needs a 3 GHz full-rate clock. Each leg is its own clock,
# because every cell times from both legs; a crossed stage receives the
# negative leg on its CK pin in the netlist itself.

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

# Lane and serial port budgets are not set yet, because STA of the block is
# not built (signoff/pending, block:tree).
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
