"""Ixthal sign-off: read the cross-reference of a KLayout LVS database (.lvsdb) written by the kit's LVS.

Usage: python3 lvs_xref.py FILE.lvsdb

Prints, one per line:
  circuit LAYOUT SCHEMATIC STATUS                 for each circuit pair (a missing side is "-")
  item KIND CIRCUIT LAYOUT SCHEMATIC STATUS       for each net, device, pin or subcircuit pair not Match
  summary CIRCUITS NONMATCH                       circuit pairs and items (circuits included) not Match
and exits 0. An unreadable database, or one without a cross-reference, prints `error <reason>`, exits 2.
A pair counts as Match only with status Match: MatchWithWarning, Mismatch, NoMatch, Skipped and None
are all counted as not matching.
"""
import os
import sys


def fail(msg):
    print("error " + " ".join(str(msg).split()))
    sys.exit(2)


def nm(obj, attr="name"):
    if obj is None:
        return "-"
    v = getattr(obj, attr)
    v = v() if callable(v) else v
    return (v or "?").replace(" ", "_")


def main(argv):
    if len(argv) != 2:
        fail("usage: lvs_xref.py FILE.lvsdb")
    path = argv[1]
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail("LVS database %s missing or empty" % path)
    try:
        import klayout.db as db
    except Exception as e:
        fail("KLayout Python module not available: %s" % e)
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:
        fail("LVS database %s unreadable: %s" % (path, e))
    xref = lvs.xref()
    if xref is None:
        fail("LVS database %s holds no cross-reference" % path)
    match = db.NetlistCrossReference.Match
    ncirc = 0
    bad = 0
    lines = []
    for cp in xref.each_circuit_pair():
        ncirc += 1
        cname = nm(cp.first()) if cp.first() is not None else nm(cp.second())
        st = cp.status()
        lines.append("circuit %s %s %s" % (nm(cp.first()), nm(cp.second()), st))
        if st != match:
            bad += 1
        for kind, it, attr in (("net", xref.each_net_pair, "name"),
                               ("device", xref.each_device_pair, "expanded_name"),
                               ("pin", xref.each_pin_pair, "name"),
                               ("subcircuit", xref.each_subcircuit_pair, "expanded_name")):
            for p in it(cp):
                if p.status() != match:
                    bad += 1
                    lines.append("item %s %s %s %s %s" % (kind, cname, nm(p.first(), attr),
                                                          nm(p.second(), attr), p.status()))
    for line in lines:
        print(line)
    print("summary %d %d" % (ncirc, bad))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
