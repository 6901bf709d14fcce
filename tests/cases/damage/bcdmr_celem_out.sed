# cell: bcdmr_1
# C-element CM0's output disconnected: the mcon from its output column (km0) to the
# met1 that reaches the keeper KM and the slave latch SL0 removed
/^::bc::mc \$xe0 4.65$/d
