# cell: inv_1
# met1 A pin widened towards Y: met1 spacing 0.10 um, below m1.2 (0.14)
s/::ufsar::pin A metal1 0.10 1.05 0.61 1.90/::ufsar::pin A metal1 0.10 1.05 0.69 1.90/
