"""Minimal Liberty reader for the tests: parse into a tree, flatten to
(path, figure) pairs, look up tables.

Tree item: ('group', name, args, children) | ('attr', name, value) |
('complex', name, args)."""
import re

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    return _TOK.findall(text)


def parse(text):
    toks = _tokens(text)
    pos = 0

    def stmts():
        nonlocal pos
        items = []
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                items.append(("attr", name, " ".join(val).strip('"')))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    ch = stmts()
                    pos += 1  # }
                    items.append(("group", name, args, ch))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    items.append(("complex", name, args))
            else:
                raise ValueError("liberty syntax near token %d: %r" % (pos, toks[pos - 1:pos + 3]))
        return items

    return stmts()


def read(path):
    with open(path) as f:
        return parse(f.read())


def _num(s):
    try:
        return float(s)
    except ValueError:
        return None


TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def flatten(items, path=""):
    """-> list of (path, kind, text, is_time); kind 'num' or 'str'."""
    out = []
    for it in items:
        if it[0] == "group":
            p = "%s/%s(%s)" % (path, it[1], ",".join(it[2]))
            out.append((p, "str", "{", False))
            out += flatten(it[3], p)
            out.append((p, "str", "}", False))
        elif it[0] == "attr":
            p = "%s/%s" % (path, it[1])
            n = _num(it[2])
            is_t = it[1] == "max_transition"
            out.append((p, "num" if n is not None else "str", it[2], is_t))
        else:
            p = "%s/%s" % (path, it[1])
            grp = path.rsplit("/", 1)[-1].split("(")[0]
            is_t = grp in TIME_TABLES and it[1] in ("values", "index_1")
            k = 0
            for a in it[2]:
                for piece in a.split(","):
                    piece = piece.strip()
                    n = _num(piece)
                    out.append(("%s[%d]" % (p, k), "num" if n is not None else "str", piece, is_t))
                    k += 1
    return out


def compare(ref_items, new_items, rel=0.01, abs_time=0.0005):
    """-> list of difference messages (empty = equal within tolerance).
    Numbers: |a-b| <= rel*max(|a|,|b|), or for times (ns) |a-b| <= abs_time."""
    a, b = flatten(ref_items), flatten(new_items)
    errs = []
    if len(a) != len(b):
        errs.append("structure: %d figures vs %d" % (len(a), len(b)))
    for (pa, ka, ta, ia), (pb, kb, tb, ib) in zip(a, b):
        if pa != pb or ka != kb:
            errs.append("structure: %s vs %s" % (pa, pb))
            break
        if ka == "str":
            if ta != tb:
                errs.append("%s: %r vs %r" % (pa, ta, tb))
            continue
        x, y = float(ta), float(tb)
        d = abs(x - y)
        if d <= rel * max(abs(x), abs(y)) or (ia and d <= abs_time):
            continue
        errs.append("%s: %s vs %s (diff %.3g%s)" % (pa, ta, tb, d, " ns" if ia else ""))
    return errs


def find_group(items, name, arg=None):
    for it in items:
        if it[0] == "group" and it[1] == name and (arg is None or (it[2] and it[2][0] == arg)):
            return it
    return None


def cell(lib, cellname):
    top = lib[0] if lib and lib[0][0] == "group" and lib[0][1] == "library" else None
    return find_group(top[3], "cell", cellname)


def attr(group, name):
    for it in group[3]:
        if it[0] == "attr" and it[1] == name:
            return it[2]
    return None


def table(lib, cellname, out, related, tname, group="timing"):
    """-> (index_1, index_2, values rows) of a timing/internal_power table."""
    c = cell(lib, cellname)
    p = find_group(c[3], "pin", out)
    for g in p[3]:
        if g[0] == "group" and g[1] == group and attr(g, "related_pin") == related:
            t = find_group(g[3], tname)
            res = {}
            for it in t[3]:
                if it[0] == "complex":
                    res[it[1]] = [[float(x) for x in a.split(",")] for a in it[2]]
            return res["index_1"][0], res["index_2"][0], res["values"]
    raise KeyError((cellname, out, related, tname))
