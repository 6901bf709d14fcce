"""The table-point re-simulation gate (test 31), importable so that its edge test (26)
checks the very same rule: a simulated delay or transition (ns) agrees with the Liberty
value when it is within REL of the Liberty value, or within ABS_NS."""
REL = 0.05        # 5 % of the Liberty value
ABS_NS = 0.002    # 2 ps


def within(sim, ref):
    """sim, ref in ns -> True when the gate passes the figure."""
    return abs(sim - ref) <= max(REL * abs(ref), ABS_NS)
