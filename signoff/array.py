"""Ixthal sign-off: abutment array for DRC (issue item 6a), assembled as a placer assembles a row.

Each cell's GDS is copied unchanged into its own cell of a new layout, and the array's top cell holds
only instances of those cells (no paint of its own), so implant or well that a cell lacks at its edges is
not bridged in the parent. Placement follows the LEF: the cell's site corner is the LEF ORIGIN, its width
and height the LEF SIZE; where the GDS has a prBoundary.boundary shape it must agree with the LEF.

Rows (cell height H from the LEF SIZE, equal for all cells; --height, when given, must equal it):
  middle row, y 0..H:   the --row sequence as given, orientation N or FN per entry ("NAME" or "NAME/FN");
  upper row,  y H..2H:  the same sequence flipped about the shared top rail (N -> FS, FN -> S);
  lower row,  y -H..0:  the same sequence flipped about the shared bottom rail (N -> FS, FN -> S).
So each of the two rails is shared by abutting rows, as in a placed block.

Usage:
  python3 array.py --out OUT.gds --top NAME --row "TH22 FILL_1 TH22/FN" \
      --cell TH22=path/TH22.gds,path/TH22.lef --cell FILL_1=path/FILL_1.gds,path/FILL_1.lef [--height H]
Exits 0 when the array was written, 1 with a message otherwise.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def die(msg):
    print("array: " + msg)
    sys.exit(1)


def lef_macro(path, name):
    """SIZE (w, h) and ORIGIN (ox, oy) in microns of MACRO name in a LEF file."""
    if not os.path.isfile(path):
        die("LEF %s missing" % path)
    text = open(path).read()
    m = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(name), re.escape(name)),
                  text, re.S | re.M)
    if not m:
        die("LEF %s has no MACRO %s ... END %s" % (path, name, name))
    body = m.group(1)
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if len(sizes) != 1:
        die("LEF %s MACRO %s: %d SIZE statements" % (path, name, len(sizes)))
    origins = re.findall(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.M)
    if len(origins) > 1:
        die("LEF %s MACRO %s: %d ORIGIN statements" % (path, name, len(origins)))
    try:
        w, h = float(sizes[0][0]), float(sizes[0][1])
        ox, oy = (float(origins[0][0]), float(origins[0][1])) if origins else (0.0, 0.0)
    except ValueError:
        die("LEF %s MACRO %s: SIZE/ORIGIN not numbers" % (path, name))
    if w <= 0 or h <= 0:
        die("LEF %s MACRO %s: SIZE %g BY %g" % (path, name, w, h))
    return w, h, ox, oy


def to_dbu(value, dbu, what):
    n = round(value / dbu)
    if abs(n * dbu - value) > dbu * 1e-6:
        die("%s %g is not on the database grid %g" % (what, value, dbu))
    return int(n)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--row", required=True)
    ap.add_argument("--cell", action="append", default=[])
    ap.add_argument("--height", type=float, default=None)
    a = ap.parse_args()

    try:
        import klayout.db as db
        from common_layers import kit_layer
        bnd_ld = kit_layer("prBoundary.boundary")
    except Exception as e:  # a missing KLayout module or kit is a failure
        die("cannot start: %s" % e)

    cells = {}
    for spec in a.cell:
        if "=" not in spec or "," not in spec:
            die("--cell takes NAME=GDS,LEF: %s" % spec)
        name, paths = spec.split("=", 1)
        gds, lef = paths.split(",", 1)
        if name in cells:
            die("cell %s given twice" % name)
        cells[name] = (gds, lef)
    if not cells:
        die("no --cell given")

    entries = []
    for tok in a.row.split():
        name, _, orient = tok.partition("/")
        orient = orient or "N"
        if orient not in ("N", "FN"):
            die("row entry %s: orientation must be N or FN" % tok)
        if name not in cells:
            die("row entry %s: no --cell %s" % (tok, name))
        entries.append((name, orient))
    if not entries:
        die("empty --row")

    out = db.Layout()
    dbu = None
    geo = {}
    for name in sorted(set(n for n, _ in entries)):
        gds, lef = cells[name]
        if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
            die("GDS %s missing or empty" % gds)
        src = db.Layout()
        try:
            src.read(gds)
        except Exception as e:
            die("GDS %s unreadable: %s" % (gds, e))
        if dbu is None:
            dbu = src.dbu
            out.dbu = dbu
        elif abs(src.dbu - dbu) > 1e-12:
            die("GDS %s database unit %g differs from %g" % (gds, src.dbu, dbu))
        scell = src.cell(name)
        if scell is None:
            die("GDS %s has no cell %s" % (gds, name))
        w, h, ox, oy = lef_macro(lef, name)
        W, H = to_dbu(w, dbu, "%s width" % name), to_dbu(h, dbu, "%s height" % name)
        OX, OY = to_dbu(ox, dbu, "%s origin x" % name), to_dbu(oy, dbu, "%s origin y" % name)
        li = src.find_layer(*bnd_ld)
        if li is not None:
            bb = db.Region(scell.begin_shapes_rec(li)).bbox()
            if not bb.empty():
                want = db.Box(-OX, -OY, -OX + W, -OY + H)
                if bb != want:
                    die("%s: GDS boundary %s disagrees with LEF SIZE/ORIGIN %s" % (name, bb, want))
        tcell = out.create_cell(name)
        tcell.copy_tree(scell)
        geo[name] = (tcell, W, H, OX, OY)

    heights = set(g[2] for g in geo.values())
    if len(heights) != 1:
        die("cells differ in height: %s" % sorted(h * dbu for h in heights))
    H = heights.pop()
    if a.height is not None and to_dbu(a.height, dbu, "--height") != H:
        die("cell height %g differs from the template height %g" % (H * dbu, a.height))

    names = [c.name for c in out.each_cell()]
    if len(names) != len(set(names)):
        die("cell name clash after copying: %s" % names)
    if a.top in names:
        die("top name %s clashes with a cell" % a.top)
    top = out.create_cell(a.top)

    def place(cell, W, OX, OY, X, Y, orient):
        if orient == "N":
            t = db.Trans(0, False, X + OX, Y + OY)
        elif orient == "FN":
            t = db.Trans(db.Trans.M90, X + W - OX, Y + OY)
        elif orient == "FS":
            t = db.Trans(db.Trans.M0, X + OX, Y + H - OY)
        elif orient == "S":
            t = db.Trans(db.Trans.R180, X + W - OX, Y + H - OY)
        top.insert(db.CellInstArray(cell.cell_index(), t))
        return "%s/%s@(%.3f,%.3f)" % (cell.name, orient, X * dbu, Y * dbu)

    flip = {"N": "FS", "FN": "S"}
    log = []
    for label, y0, flipped in (("lower", -H, True), ("middle", 0, False), ("upper", H, True)):
        x = 0
        row = []
        for name, orient in entries:
            cell, W, _, OX, OY = geo[name]
            row.append(place(cell, W, OX, OY, x, y0, flip[orient] if flipped else orient))
            x += W
        log.append("%s row: %s" % (label, " ".join(row)))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    out.write(a.out)
    for line in log:
        print(line)
    print("array %s written to %s (%d instances)" % (a.top, a.out, top.child_instances()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
