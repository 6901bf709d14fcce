#!/usr/bin/env python3
"""32 compare_kit: our cells against their sky130_fd_sc_hd counterparts
(tests/cases/kit_pairs.txt), both sides R+C extracted by Magic with the same recipe
(scripts/extract_rc.tcl): the kit cell's layout is read from the kit GDS (that cell
alone, copied into the run folder) and extracted by scripts/extract_kit.tcl.
Pairs whose cell is not in the Makefile's CELLS yet are skipped and listed.
Per pair and corner one ngspice deck holds both cells, each with its own supply:
  inv/buf: area (LEF SIZE), tplh, tphl (50 %), energy per transition = VPWR energy
    over one rise + one fall of the output / 2 (load switching included); input ramp
    0.05 ns (20-80 %), load 0.01 pF x drive (the _N of the name; FO4-like for _1).
  tiehi/tielo: area, DC output level and its drop from the rail under a 10 uA load
    (tests/lib/tiebench.py, as test 34).
Decks and kit extractions run in parallel (nproc workers, each in its own folder).
Writes compare.txt (one table per cell, ratio = ours / kit); fails only if an
extraction or a simulation fails, or no pair can be compared."""
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import celldesc as cd  # noqa: E402
import simbench as sb  # noqa: E402
import tiebench as tb  # noqa: E402

T0 = time.time()
run = os.path.abspath(sys.argv[1])
B = sb.B
REPO = os.getcwd()
SLEW, LOAD1, ILOAD = 0.05, 0.01, 10e-6
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]
KITLIB = os.path.join(sb.KIT, "libs.ref/sky130_fd_sc_hd")
KITGDS = os.path.join(KITLIB, "gds/sky130_fd_sc_hd.gds")
NPROC = os.cpu_count() or 1


def fail(msg):
    print("FAIL: " + msg)
    sys.exit(1)


# ---- pairs, and which of them the library has
pairs = []
for line in open("tests/cases/kit_pairs.txt"):
    w = line.split("#", 1)[0].split()
    if not w:
        continue
    if len(w) != 7 or w[1] not in ("inv", "buf", "tiehi", "tielo"):
        fail("tests/cases/kit_pairs.txt: bad line: " + line.strip())
    pairs.append(dict(zip(("ours", "kind", "in", "out", "kit", "kin", "kout"), w)))
r = subprocess.run(["make", "-s", "--no-print-directory", "print-CELLS"], stdout=subprocess.PIPE,
                   stderr=subprocess.STDOUT, text=True)
if r.returncode != 0:
    fail("make print-CELLS: " + r.stdout)
CELLS = r.stdout.split()
present = [p for p in pairs if p["ours"] in CELLS]
skipped = [p for p in pairs if p["ours"] not in CELLS]
if skipped:
    print("skipped (not in the library yet): " + ", ".join("%s->%s" % (p["ours"], p["kit"]) for p in skipped))
if not present:
    fail("no pair of tests/cases/kit_pairs.txt has its cell in CELLS (%s)" % " ".join(CELLS))
print("compared: " + ", ".join("%s->%s" % (p["ours"], p["kit"]) for p in present))

ourlef = os.path.join(B, "views", cd.LIB + ".lef")
if os.environ.get("CHAR_STANDIN") == "1":
    ourlef = None  # the stand-in has one LEF per cell
for p in present:
    p["net"] = sb.netlist(p["ours"])
    p["sub"] = "%s__%s" % (cd.LIB, p["ours"])
    if not os.path.isfile(p["net"]):
        fail("no R+C extraction %s (make views builds it)" % p["net"])
    lef = ourlef or os.path.join(B, "char", "standin", p["sub"] + ".lef")
    w, h = cd.lef_size(lef, p["sub"])
    kw, kh = cd.lef_size(os.path.join(KITLIB, "lef/sky130_fd_sc_hd.lef"), p["kit"])
    p["area"] = (kw * kh, w * h)

# ---- kit cells: that cell alone out of the kit GDS into the run folder, then one
#      Magic run per cell (same R+C recipe as ours)
kitcells = sorted(set(p["kit"] for p in present))
kdir = os.path.join(run, "kit")
os.makedirs(kdir, exist_ok=True)
t = time.time()
import klayout.db as kdb  # noqa: E402
ly = kdb.Layout()
ly.read(KITGDS)
for k in kitcells:
    c = ly.cell(k)
    if c is None:
        fail("%s not in %s" % (k, KITGDS))
    os.makedirs(os.path.join(kdir, k), exist_ok=True)
    o = kdb.SaveLayoutOptions()
    o.add_cell(c.cell_index())
    ly.write(os.path.join(kdir, k, k + ".gds"), o)
del ly
print("kit GDS cells copied: %.1f s" % (time.time() - t))


def extract_kit(k):
    d = os.path.join(kdir, k)
    env = dict(os.environ, REPO=REPO, GDS=k + ".gds", NAME=k)
    r = subprocess.run(["bash", os.path.join(REPO, "scripts/run_magic.sh"),
                        os.path.join(REPO, "scripts/extract_kit.tcl"), "extract.log"],
                       cwd=d, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    net = os.path.join(d, k + "_rc.spice")
    if r.returncode != 0 or not os.path.isfile(net):
        return k, None, r.stdout
    return k, net, ""


t = time.time()
kitnet = {}
with cf.ThreadPoolExecutor(max_workers=NPROC) as ex:
    for k, net, log in ex.map(extract_kit, kitcells):
        if net is None:
            fail("Magic extraction of %s failed:\n%s" % (k, log))
        kitnet[k] = net
print("kit extraction (%d cells, Magic): %.1f s" % (len(kitcells), time.time() - t))
for p in present:
    p["knet"] = kitnet[p["kit"]]
    for side, sub, net, pins in (("kit", p["kit"], p["knet"], (p["kin"], p["kout"])),
                                 ("ours", p["sub"], p["net"], (p["in"], p["out"]))):
        ports = cd.subckt_ports(net, sub)
        miss = [x for x in pins if x != "-" and x not in ports]
        if miss:
            fail("%s: pins %s not among the ports %s of %s (tests/cases/kit_pairs.txt)" % (p["ours"], miss, ports, net))
        p["ports_" + side] = ports
        n = sum(1 for l in open(net) if l.startswith("X"))
        if n == 0:
            fail("%s has no devices" % net)


def drive(name):
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def other_nets(tag, ports, used):
    return dict((q, "nc_%s_%s" % (tag, q.lower())) for q in ports if q not in cd.POWER_PINS and q not in used)


def deck(job):
    """one pair at one corner: both cells in one deck, each with its own supply"""
    p, corner = job
    folder = os.path.join(run, p["ours"], corner)
    L, vdd = sb.header(corner, [p["knet"], p["net"]])
    sides = (("k", p["kit"], p["ports_kit"], p["kin"], p["kout"]),
             ("o", p["sub"], p["ports_ours"], p["in"], p["out"]))
    if p["kind"] in ("tiehi", "tielo"):
        for x, sub, ports, _, out in sides:
            L += tb.instance_lines(x, p["kind"], sub, ports, out, ILOAD)
        L += tb.measure_lines("ko", p["kind"])
        r = sb.run(folder, "bench", L)
        if len(r) != 4 or any(v is None for v in r.values()):
            return p, corner, None, folder
        return p, corner, [(r["v_" + x], r["d_" + x]) for x in "ko"], folder
    load = LOAD1 * drive(p["ours"])
    ramp = SLEW / 0.6
    ta, tb_, tend = 0.5, 3.0, 6.0
    L.append("VA in 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (ta, ta + ramp, vdd, tb_, vdd, tb_ + ramp))
    for x, sub, ports, pin, pout in sides:
        L.append("VP%s vpwr_%s 0 %g" % (x, x, vdd))
        L.append("CL%s out_%s 0 %gp" % (x, x, load))
        nets = {pin: "in", pout: "out_" + x, "VPWR": "vpwr_" + x}
        nets.update(other_nets(x, ports, nets))
        L.append(sb.instance("X" + x, sub, ports, nets))
    inv = p["kind"] == "inv"
    L += [".control", "set num_threads=1", "tran 1p %gn" % tend]
    for x in "ko":
        # from the input edge that makes the output fall (rise) to that output edge
        L += ["meas tran tphl_%s trig v(in) val=%g %s=1 targ v(out_%s) val=%g fall=1"
              % (x, vdd / 2, "rise" if inv else "fall", x, vdd / 2),
              "meas tran tplh_%s trig v(in) val=%g %s=1 targ v(out_%s) val=%g rise=1"
              % (x, vdd / 2, "fall" if inv else "rise", x, vdd / 2),
              "meas tran q_%s integ i(VP%s) from=%gn to=%gn" % (x, x, ta - 0.1, tend)]
        L += ['echo "RES %s_%s $&%s_%s"' % (n, x, n, x) for n in ("tphl", "tplh", "q")]
    L += ["quit", ".endc"]
    r = sb.run(folder, "bench", L)
    if len(r) != 6 or any(v is None for v in r.values()):
        return p, corner, None, folder
    return p, corner, [(r["tplh_" + x] * 1e12, r["tphl_" + x] * 1e12, -r["q_" + x] * vdd * 1e15 / 2)
                       for x in "ko"], folder


t = time.time()
jobs = [(p, c) for p in present for c in CORNERS]
res = {}
with cf.ThreadPoolExecutor(max_workers=NPROC) as ex:
    for p, corner, v, folder in ex.map(deck, jobs):
        if v is None:
            fail("simulation of %s at %s failed (%s/bench.out)" % (p["ours"], corner, folder))
        res[(p["ours"], corner)] = v
print("simulation (%d decks, %d workers): %.1f s" % (len(jobs), NPROC, time.time() - t))

# ---- tables
out = ["ours vs sky130_fd_sc_hd, both R+C extracted by Magic (scripts/extract_rc.tcl); ratio = ours / kit",
       "inv/buf: input ramp %.3f ns 20-80 %%, load %.3f pF x drive; ties: DC load %g uA" % (SLEW, LOAD1, ILOAD * 1e6)]
if skipped:
    out.append("skipped, not in the library yet: " + " ".join(p["ours"] for p in skipped))
for p in present:
    rows = [("area um2", p["area"])]
    for c in CORNERS:
        k, o = res[(p["ours"], c)]
        s = c.split("_")[0]
        if p["kind"] in ("tiehi", "tielo"):
            rows += [("%s %s level V" % (s, p["out"]), (k[0], o[0])),
                     ("%s drop @%guA mV" % (s, ILOAD * 1e6), (k[1] * 1e3, o[1] * 1e3))]
        else:
            rows += [("%s tplh ps" % s, (k[0], o[0])), ("%s tphl ps" % s, (k[1], o[1])),
                     ("%s energy/transition fJ" % s, (k[2], o[2]))]
    head = "%s vs %s" % (p["ours"], p["kit"])
    if p["kind"] in ("inv", "buf"):
        head += " (load %.3f pF)" % (LOAD1 * drive(p["ours"]))
    out += ["", head, "%-26s %12s %12s %8s" % ("figure", "kit", "ours", "ratio")]
    for n, (a, b) in rows:
        ratio = "%8.3f" % (b / a) if a else "%8s" % "-"
        out.append("%-26s %12.4g %12.4g %s" % (n, a, b, ratio))
open(os.path.join(run, "compare.txt"), "w").write("\n".join(out) + "\n")
print("\n".join(out))
print("PASS: %d pairs compared (%d skipped) in %.1f s, written to %s/compare.txt"
      % (len(present), len(skipped), time.time() - T0, os.path.relpath(run)))
