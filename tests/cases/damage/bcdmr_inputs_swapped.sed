# cell: bcdmr_1
# the two inputs swapped: the pin D drawn where CLK is and CLK where D is
s/^::ufsar::track_pin D /::ufsar::track_pin @CLK@ /
s/^::ufsar::track_pin CLK /::ufsar::track_pin D /
s/@CLK@/CLK/
