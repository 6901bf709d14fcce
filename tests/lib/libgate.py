"""The Liberty regeneration gate (test 22), importable so that its damage tests (24, 25)
run the very same comparison: two Liberty files are equal when they have the same
structure and strings and every number is within REL (relative, of the larger of the two),
times in ns also passing within ABS_NS. The numeric rule is char/libparse.py compare()."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "char"))
import libparse as lp  # noqa: E402

REL = 0.01        # 1 %
ABS_NS = 0.0005   # 0.5 ps


def compare_items(ref_items, new_items):
    """-> list of difference messages (empty: the gate passes)."""
    return lp.compare(ref_items, new_items, rel=REL, abs_time=ABS_NS)


def compare_files(ref, new):
    """-> list of difference messages between Liberty files ref and new."""
    return compare_items(lp.read(ref), lp.read(new))
