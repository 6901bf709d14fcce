# cell: bcdmr_1
# the only contact of a keeper node's NMOS drain removed: the licons of KS's ks1 column
# in the upper band (keeper at x 15.70, column u 0.06..0.23, y 4.34..4.68) become plain
# ndiff, so that drain floats (its li stays, DRC-clean)
/^set KS  \[\${F}::keeper 15.70 0 4.325\]$/a ::ufsar::erase ndc 15.76 4.34 15.93 4.68; ::ufsar::rect ndiff 15.76 4.34 15.93 4.68
