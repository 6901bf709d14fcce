"""Liberty text of one edge-triggered flip-flop (class=ff of char/cells.txt), from
char/charseq.py's results (<char-dir>/<cell>/<corner>/charseq.json). Called by
char/liberty.py for every class=ff cell; methods and criteria: char/README.md,
section "Flip-flops".

The cell group holds: ff ("IQ","IQN") (clocked_on, next_state), leakage per state of
D, CLK, Q and their mean, the pg_pins of liberty.py, and
  CLK  clock input: capacitances, internal_power (CLK edges, Q not switching),
       min_pulse_width (rise_constraint: high pulse, fall_constraint: low pulse)
  D    capacitances, internal_power with when "!CLK" and "CLK" (D edges, no CLK
       edge), setup_rising and hold_rising (rise_constraint: D rises)
  Q    function IQ (or IQN), rising_edge arc from CLK (7 x 7 del_1_7_7 tables) and
       its internal_power (power_outputs_1)
The templates of the constraint, pulse-width and input-power tables are written at
library level just before the first flip-flop (once per library file).
"""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty as lb  # noqa: E402  (formats, pg_pins, table)

T_CON = "seq_constraint_3_3"
T_MPW = "seq_mpw_3"
T_PIN = "seq_power_inputs_7"
_written = set()     # templates already in this library file (one liberty.py run)


def table1(name, tmpl, idx1, vals, ind):
    p = " " * ind
    return ['%s%s ("%s") {' % (p, name, tmpl),
            "%s    index_1(%s);" % (p, lb.idx(idx1)),
            '%s    values("%s");' % (p, ", ".join(lb.f10(x) for x in vals)),
            "%s}" % p]


def templates(ch):
    """library-level templates of the flip-flop tables (first call only)"""
    key = (tuple(ch["constraint_slews"]), tuple(ch["slews"]))
    if key in _written:
        return []
    if _written:
        raise SystemExit("seqlib: flip-flops with different table indices in one library")
    _written.add(key)
    cs = ch["constraint_slews"]
    return ['    lu_table_template ("%s") {' % T_CON,
            '        variable_1 : "constrained_pin_transition";',
            '        variable_2 : "related_pin_transition";',
            "        index_1(%s);" % lb.idx(cs),
            "        index_2(%s);" % lb.idx(cs),
            "    }",
            '    lu_table_template ("%s") {' % T_MPW,
            '        variable_1 : "related_pin_transition";',
            "        index_1(%s);" % lb.idx(cs),
            "    }",
            '    power_lut_template ("%s") {' % T_PIN,
            '        variable_1 : "input_transition_time";',
            "        index_1(%s);" % lb.idx(ch["slews"]),
            "    }",
            ""]


def when(st, clk, data, q):
    return "&".join((p if st[k] else "!" + p) for p, k in ((data, "D"), (clk, "CLK"), (q, "Q")))


def ff_cell(name, desc, area, json_path):
    """-> Liberty lines of the cell (preceded by the templates on the first call)"""
    with open(json_path) as f:
        ch = json.load(f)
    clk, data, q = desc["clock"], desc["next_state"], desc["out"][0]
    if (ch["clock"], ch["data"], ch["out"]) != (clk, data, q):
        raise SystemExit("%s: pins of %s do not match char/cells.txt" % (name, json_path))
    vdd, slews, loads, cs = ch["vdd"], ch["slews"], ch["loads"], ch["constraint_slews"]
    L = templates(ch)
    L.append('    cell ("%s") {' % name)
    try:
        with open(ch["netlist"]) as f:
            standin = f.readline().startswith("* STAND-IN")
    except OSError:
        standin = False
    if standin:
        L.append("        /* STAND-IN: characterised on the schematic's simulation netlist, not on"
                 " the layout (char/char.mk FF_NETLIST=standin) */")
    L.append("        /* flip-flop: char/charseq.py, char/README.md \"Flip-flops\": pin capacitance"
             " driver-equivalent (kit inv_1), constraints at 10 % CLK->Q push-out */")
    L.append("        area : %s;" % lb.f10(area))
    leak = ch["leakage"]
    L.append("        cell_leakage_power : %s;" % lb.f10(sum(x["nW"] for x in leak) / len(leak)))
    for x in leak:
        L += ["        leakage_power () {",
              '            when : "%s";' % when(x, clk, data, q),
              "            value : %s;" % lb.f10(x["nW"]),
              "        }"]
    L += ['        ff ("IQ","IQN") {',
          '            clocked_on : "%s";' % clk,
          '            next_state : "%s";' % data,
          "        }"]
    L += lb.pg_pins(vdd)
    cap = ch["pin_cap_pf"]

    def pin_head(p, is_clock):
        c = cap[p]
        return ['        pin ("%s") {' % p,
                '            direction : "input";',
                '            clock : "%s";' % ("true" if is_clock else "false"),
                "            capacitance : %s;" % lb.f10((c["rise"] + c["fall"]) / 2),
                "            rise_capacitance : %s;" % lb.f10(c["rise"]),
                "            fall_capacitance : %s;" % lb.f10(c["fall"]),
                "            max_transition : %s;" % lb.f10(slews[-1]),
                '            related_ground_pin : "VGND";',
                '            related_power_pin : "VPWR";']

    # CLK
    L += pin_head(clk, True)
    L += ["            internal_power () {"]
    L += table1("rise_power", T_PIN, slews, ch["clk_power"]["rise"], 16)
    L += table1("fall_power", T_PIN, slews, ch["clk_power"]["fall"], 16)
    L += ["            }",
          "            timing () {",
          '                related_pin : "%s";' % clk,
          '                timing_type : "min_pulse_width";']
    L += table1("rise_constraint", T_MPW, cs, ch["mpw"]["high"], 16)
    L += table1("fall_constraint", T_MPW, cs, ch["mpw"]["low"], 16)
    L += ["            }", "        }"]
    # D
    L += pin_head(data, False)
    for w in ("!" + clk, clk):
        L += ["            internal_power () {",
              '                when : "%s";' % w]
        L += table1("rise_power", T_PIN, slews, ch["d_power"][w]["rise"], 16)
        L += table1("fall_power", T_PIN, slews, ch["d_power"][w]["fall"], 16)
        L.append("            }")
    for kind in ("setup", "hold"):
        L += ["            timing () {",
              '                related_pin : "%s";' % clk,
              '                timing_type : "%s_rising";' % kind,
              "                violation_delay_degrade_pct : %s;" % lb.f10(100 * ch["pushout"])]
        L += lb.table("rise_constraint", T_CON, cs, cs, ch["constraints"][kind + "_rise"], 16)
        L += lb.table("fall_constraint", T_CON, cs, cs, ch["constraints"][kind + "_fall"], 16)
        L.append("            }")
    L.append("        }")
    # Q
    t = ch["tables"]
    maxtr = max(max(max(r) for r in t[k]) for k in ("rise_transition", "fall_transition"))
    L += ['        pin ("%s") {' % q,
          '            direction : "output";',
          '            function : "%s";' % desc["func"][q],
          "            max_capacitance : %s;" % lb.f10(loads[-1]),
          "            max_transition : %s;" % lb.f10(maxtr),
          '            power_down_function : "(!VPWR + VGND)";',
          '            related_ground_pin : "VGND";',
          '            related_power_pin : "VPWR";',
          "            internal_power () {",
          '                related_pin : "%s";' % clk]
    L += lb.table("rise_power", "power_outputs_1", slews, loads, t["rise_power"], 16)
    L += lb.table("fall_power", "power_outputs_1", slews, loads, t["fall_power"], 16)
    L += ["            }",
          "            timing () {",
          '                related_pin : "%s";' % clk,
          '                timing_sense : "non_unate";',
          '                timing_type : "rising_edge";']
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        L += lb.table(k, "del_1_7_7", slews, loads, t[k], 16)
    L += ["            }", "        }", "    }", ""]
    return L
