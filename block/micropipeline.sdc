# The micropipeline has no clock; its ports see a buffer and a small load
set_driving_cell -lib_cell clatchet_buf_x2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
