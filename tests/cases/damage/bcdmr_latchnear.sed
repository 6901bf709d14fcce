# cell: bcdmr_1
# slave latch SL0 not mirrored: its input column (net km0, the master keeper KM) lands
# beside the master latch ML1, a critical pair (tests/15)
s/^set SL0 \[\${F}::latch 10.39 1 /set SL0 [${F}::latch 10.39 0 /
