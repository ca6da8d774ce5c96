# ======================================================================
# ledr_ser8.sdc
# ledr_ser8 constraints: ring, completion and join loops broken
# ======================================================================
# The block has no clock. Each latch whose select comes from the
# completion of the stages it feeds closes a loop through its own S to Q
# arcs, directly through one XOR2 or through a C2 join of two; the ring
# also closes a data loop through the feedback XOR. Each loop opens at
# the arcs below, so every path that remains runs forward from a port or
# a reset.

# completion loops of the LFSR chain: ringK's S from ring(K+1)'s XOR2
set_disable_timing -from S -to Q1 [get_cells {ring2 ring3 ring4 ring5 ring6 ring7 ring8}]
set_disable_timing -from S -to Q0 [get_cells {ring2 ring3 ring4 ring5 ring6 ring7 ring8}]

# joins: ring1's S from the C2 of ring2 and stage0, ring9's from the C2 of both taps
set_disable_timing -from S -to Q1 [get_cells {ring1 ring9}]
set_disable_timing -from S -to Q0 [get_cells {ring1 ring9}]

# taps: tap6a's S from ring1's XOR2, tap7c's through the acknowledge
# inverter, tap7a's and tap7b's from the next tap latch
set_disable_timing -from S -to Q1 [get_cells {tap6a tap7a tap7b tap7c}]
set_disable_timing -from S -to Q0 [get_cells {tap6a tap7a tap7b tap7c}]

# ring data loop: feedback XOR, fed by the taps, feeds ring1
set_disable_timing [get_cells feedback]

# pipeline: stageK's S from stage(K+1)'s XOR2; stage7's S comes from the
# ACK port and stays timed
set_disable_timing -from S -to Q1 [get_cells {stage0 stage1 stage2 stage3 stage4 stage5 stage6}]
set_disable_timing -from S -to Q0 [get_cells {stage0 stage1 stage2 stage3 stage4 stage5 stage6}]

# ports: source and receiver as INV_X1-like drivers, DOUT at its largest
# load, DPH unloaded as the setup figure assumes
set_input_transition 0.2 [all_inputs]
set_load 0.01 [get_ports {DRDY Z1 Z0}]
set_load 0.05 [get_ports DOUT]
set_load 0 [get_ports DPH]
