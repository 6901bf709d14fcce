# cell: bcdmr_1
# the only contact of a keeper node's NMOS drain removed: the licons of KS's ks1 column
# in the upper band (keeper at x 16.90, column u 0.06..0.23, y 4.34..4.68) become plain
# ndiff, so that drain floats (its li stays)
/^set KS  \[\${F}::keeper 16.90 0 4.325\]$/a ::ufsar::erase ndc 16.96 4.34 17.13 4.68; ::ufsar::rect ndiff 16.96 4.34 17.13 4.68
