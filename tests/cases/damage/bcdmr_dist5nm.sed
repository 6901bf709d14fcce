# cell: bcdmr_1
# slave latch SL0 moved 0.215 um towards ML1: its input column (net km0, component KM)
# comes 2.995 um from ML1's NMOS, 5 nm short of the 3.0 um floor (tests/15)
s/^set SL0 \[\${F}::latch 10.39 1 /set SL0 [${F}::latch 10.175 1 /
