# ======================================================================
# pipe4.sdc
# pipe4 constraints: completion loops broken, port conditions
# ======================================================================
# The pipeline has no clock. Every loop runs from a latch's S input
# through its output, the next stage's D to Q arc and a completion XOR2
# back to S, so the S to Q arcs of the stages that completion frees are
# disabled and each loop opens there.

# stage0: S from done1, which sees stage1, which stage0 feeds
set_disable_timing -from S -to Q1 [get_cells stage0]
set_disable_timing -from S -to Q0 [get_cells stage0]

# stage1: S from join1, which sees done2 on stage2, which stage1 feeds
set_disable_timing -from S -to Q1 [get_cells stage1]
set_disable_timing -from S -to Q0 [get_cells stage1]

# stage2: S from done3 on stage3, which stage2 feeds
set_disable_timing -from S -to Q1 [get_cells stage2]
set_disable_timing -from S -to Q0 [get_cells stage2]

# ports: source and receivers as INV_X1-like drivers and loads
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
