"""Ixthal sign-off: count the items of a KLayout DRC report database (.lyrdb XML) per category.

Usage: python3 drc_rdb.py REPORT

Prints, one per line:
  topcell NAME
  category NAME COUNT        one line per declared category (nested ones as parent.child), in file order,
                             a name declared twice (merged decks) once
  undeclared NAME COUNT      items whose category the report does not declare
  categories N               number of declared categories
  items N                    number of <item> entries
and exits 0. A missing, empty, truncated or unparsable report, or one without its <categories> or <items>
section, prints `error <reason>` and exits 2. The count is the number of <item> entries (one per marker).
"""
import os
import sys
import xml.etree.ElementTree as ET


def fail(msg):
    print("error " + " ".join(str(msg).split()))
    sys.exit(2)


def strip_quotes(text):
    t = (text or "").strip()
    if len(t) >= 2 and t[0] == "'" and t[-1] == "'":
        t = t[1:-1]
    return t


def declared(cat_parent, prefix, out):
    for cat in cat_parent.findall("category"):
        name = cat.find("name")
        if name is None or not (name.text or "").strip():
            fail("a category without a name")
        full = prefix + strip_quotes(name.text)
        if full not in out:
            out.append(full)
        sub = cat.find("categories")
        if sub is not None:
            declared(sub, full + ".", out)


def main(argv):
    if len(argv) != 2:
        fail("usage: drc_rdb.py REPORT")
    path = argv[1]
    if not os.path.isfile(path):
        fail("report %s missing" % path)
    if os.path.getsize(path) == 0:
        fail("report %s is empty" % path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        fail("report %s unparsable (%s)" % (path, e))
    if root.tag != "report-database":
        fail("report %s is not a report database (root <%s>)" % (path, root.tag))
    cats = root.find("categories")
    items = root.find("items")
    if cats is None:
        fail("report %s has no <categories> section" % path)
    if items is None:
        fail("report %s has no <items> section" % path)
    top = root.find("top-cell")
    names = []
    declared(cats, "", names)
    counts = dict((n, 0) for n in names)
    undeclared = {}
    n_items = 0
    for item in items.findall("item"):
        n_items += 1
        c = item.find("category")
        if c is None or not strip_quotes(c.text):
            fail("item %d of %s has no category" % (n_items, path))
        name = strip_quotes(c.text)
        if name in counts:
            counts[name] += 1
        else:
            undeclared[name] = undeclared.get(name, 0) + 1
    print("topcell %s" % ((top.text or "").strip() if top is not None else ""))
    for n in names:
        print("category %s %d" % (n, counts[n]))
    for n in sorted(undeclared):
        print("undeclared %s %d" % (n, undeclared[n]))
    print("categories %d" % len(names))
    print("items %d" % n_items)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
