# cell: bcdmr_1
# master keeper KM moved 0.715 um towards the slave keeper group KS (a critical pair):
# their NMOS diffusions come 2.995 um apart, 5 nm short of the 3.0 um floor (tests/15)
s/^set KM  \[\${F}::keeper 7.075 0 4.325 hi\]$/set KM  [${F}::keeper 7.79 0 4.325 hi]/
