"""DC bench of tie cells under a load current (tests 32 and 34 measure it the same
way). A tie-high output is loaded by a current source drawing the current from it
to ground; a tie-low output by one pushing the current into it from the supply.
The drop is measured from the ideal rail (VPWR for HI, 0 V for LO)."""
import simbench as sb

KIND_PIN = {"tiehi": "HI", "tielo": "LO"}


def instance_lines(tag, kind, subckt, ports, pin, iload):
    """One tie instance with its output on node out_<tag>, loaded by iload (A).
    Other outputs of the cell get their own open nodes."""
    nets = {pin: "out_" + tag}
    for p in ports:
        if p not in sb.cd.POWER_PINS and p != pin:
            nets[p] = "nc_%s_%s" % (tag, p.lower())
    L = [sb.instance("X" + tag, subckt, ports, nets)]
    if kind == "tiehi":
        L.append("IL%s out_%s 0 DC %g" % (tag, tag, iload))
    else:
        L.append("IL%s vpwr out_%s DC %g" % (tag, tag, iload))
    return L


def measure_lines(tags, kind):
    """.control block: operating point; per tag 'RES v_<tag> <V>' (the output) and
    'RES d_<tag> <V>' (its drop from the rail, computed in ngspice so that a drop of
    microvolts keeps its digits)"""
    L = [".control", "set num_threads=1", "op"]
    for t in tags:
        d = "v(vpwr) - v(out_%s)" % t if kind == "tiehi" else "v(out_%s)" % t
        L += ["let v_%s = v(out_%s)" % (t, t), "let d_%s = %s" % (t, d),
              'echo "RES v_%s $&v_%s"' % (t, t), 'echo "RES d_%s $&d_%s"' % (t, t)]
    return L + ["quit", ".endc"]
