"""Ixthal sign-off: compare a cell's LEF geometry with its GDS (helper of lefcheck.tcl, KLayout Python).

Usage: python3 lefgds.py CELL.gds GEOMETRY.txt

GEOMETRY.txt is written by lefcheck.tcl from the parsed LEF (microns, LEF coordinates):
  cell NAME | size W H | origin OX OY | pin NAME | rect PIN LAYER X1 Y1 X2 Y2 | obs LAYER X1 Y1 X2 Y2
A LEF point (x, y) is the GDS point (x - OX, y - OY).

The cell is flattened; on each metal layer (drawing and pin purposes merged) nets are formed through the
vias between metal layers (KLayout LayoutToNetlist), and named by the labels (text purpose, and texts on
the drawing and pin purposes) that lie on them. Output lines:
  bad <problem>     a LEF PIN shape on a metal layer that is not inside the cell's metal, or that lies on
                    metal of no net labelled with the pin's name, or on a net labelled with another pin's
                    name; a GDS label on a pin shape with no LEF PIN; a GDS pin shape carrying a pin's
                    label that the pin's LEF shapes do not cover; GDS metal covered neither by a PIN
                    shape nor by OBS on its layer; a prBoundary that disagrees with SIZE/ORIGIN
  note <text>       facts that are not failures (no prBoundary drawn; PORT shapes on non-metal layers)
  done              the comparison ran to its end
A problem reading the inputs prints `error <reason>` and exits 2.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def fail(msg):
    print("error " + " ".join(str(msg).split()))
    sys.exit(2)


def main(argv):
    if len(argv) != 3:
        fail("usage: lefgds.py CELL.gds GEOMETRY.txt")
    gds, geo = argv[1], argv[2]
    try:
        import klayout.db as db
        from common_layers import kit_layer
    except Exception as e:
        fail("cannot start: %s" % e)
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        fail("GDS %s missing or empty" % gds)
    if not os.path.isfile(geo):
        fail("geometry file %s missing" % geo)

    cell_name = None
    size = origin = None
    pins = []
    rects = []
    obs = []
    for n, line in enumerate(open(geo), 1):
        w = line.split()
        if not w:
            continue
        try:
            if w[0] == "cell" and len(w) == 2:
                cell_name = w[1]
            elif w[0] == "size" and len(w) == 3:
                size = (float(w[1]), float(w[2]))
            elif w[0] == "origin" and len(w) == 3:
                origin = (float(w[1]), float(w[2]))
            elif w[0] == "pin" and len(w) == 2:
                pins.append(w[1])
            elif w[0] == "rect" and len(w) == 7:
                rects.append((w[1], w[2], tuple(float(v) for v in w[3:7])))
            elif w[0] == "obs" and len(w) == 6:
                obs.append((w[1], tuple(float(v) for v in w[2:6])))
            else:
                raise ValueError
        except ValueError:
            fail("geometry file line %d unparsed: %s" % (n, line.strip()))
    if cell_name is None or size is None or origin is None:
        fail("geometry file lacks cell, size or origin")

    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        fail("GDS %s unreadable: %s" % (gds, e))
    cell = ly.cell(cell_name)
    if cell is None:
        fail("GDS %s has no cell %s" % (gds, cell_name))
    cell.flatten(-1, True)
    dbu = ly.dbu

    def to_dbu(v):
        q = round(v / dbu)
        if abs(q * dbu - v) > dbu * 1e-6:
            raise ValueError("%g off the %g database grid" % (v, dbu))
        return int(q)

    def box_of(r):
        x1, y1, x2, y2 = r
        return db.Box(to_dbu(x1 - origin[0]), to_dbu(y1 - origin[1]),
                      to_dbu(x2 - origin[0]), to_dbu(y2 - origin[1]))

    def fmt(box):
        return "(%.3f,%.3f;%.3f,%.3f)" % (box.left * dbu + origin[0], box.bottom * dbu + origin[1],
                                          box.right * dbu + origin[0], box.top * dbu + origin[1])

    def idx(name):
        ld = kit_layer(name)
        li = ly.find_layer(*ld)
        return li

    out = []
    # Boundary against SIZE/ORIGIN.
    try:
        li = idx("prBoundary.boundary")
        want = box_of((0.0, 0.0, size[0], size[1]))
    except Exception as e:
        fail(str(e))
    bnd = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if bnd.empty():
        out.append("note no prBoundary drawn in the GDS")
    elif bnd != want:
        out.append("bad GDS prBoundary %s disagrees with LEF SIZE/ORIGIN %s" % (fmt(bnd), fmt(want)))

    # Connectivity over the metal stack, with labels.
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    metal = {}
    labels = {}
    pin_shapes = {}
    for m in METALS:
        parts = []
        for purpose in ("drawing", "pin"):
            li = idx("%s.%s" % (m, purpose))
            if li is not None:
                parts.append(l2n.make_layer(li, "%s_%s" % (m, purpose)))
        if not parts:
            continue
        reg = parts[0]
        if len(parts) > 1:
            reg = parts[0] + parts[1]
            l2n.register(reg, m)
        metal[m] = reg
        l2n.connect(reg)
        li = idx("%s.pin" % m)
        pin_shapes[m] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        texts = []
        for purpose in ("text", "drawing", "pin", "label"):
            li = idx("%s.%s" % (m, purpose))
            if li is None:
                continue
            it = cell.begin_shapes_rec(li)
            it.shape_flags = db.Shapes.STexts
            while not it.at_end():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, t.trans.disp))
                it.next()
        labels[m] = texts
    for i, v in enumerate(VIAS):
        li = idx("%s.drawing" % v)
        if li is None or i + 1 >= len(METALS):
            continue
        lo, hi = METALS[i], METALS[i + 1]
        if lo not in metal or hi not in metal:
            continue
        vr = l2n.make_layer(li, v)
        l2n.connect(vr)
        l2n.connect(metal[lo], vr)
        l2n.connect(vr, metal[hi])
    l2n.extract_netlist()

    # Names on each net: the labels found on it (probing at the label position on its layer).
    net_names = {}
    for m, texts in labels.items():
        for name, p in texts:
            net = l2n.probe_net(metal[m], p)
            if net is None:
                continue
            net_names.setdefault(net.cluster_id, set()).add(name)
    circuit = l2n.netlist().circuit_by_name(cell_name)
    nets = list(circuit.each_net()) if circuit is not None else []

    # Each LEF pin shape on a metal layer: inside the metal, on a net named after the pin only.
    others = set(pins)
    seen_layers = set()
    for pin, layer, r in rects:
        if layer not in METALS:
            seen_layers.add(layer)
            continue
        try:
            b = box_of(r)
        except ValueError as e:
            out.append("bad PIN %s %s shape: %s" % (pin, layer, e))
            continue
        rr = db.Region(b)
        if layer not in metal or not (rr - metal[layer]).is_empty():
            out.append("bad PIN %s %s shape %s is not on the cell's %s" % (pin, layer, fmt(b), layer))
            continue
        touched = set()
        for net in nets:
            shapes = l2n.shapes_of_net(net, metal[layer], True)
            if not shapes.overlapping(rr).is_empty():
                touched |= net_names.get(net.cluster_id, set()) or {"<unlabelled net>"}
        if pin not in touched:
            out.append("bad PIN %s %s shape %s lies on metal of %s, not of %s" %
                       (pin, layer, fmt(b), ",".join(sorted(touched)) or "no net", pin))
        foreign = sorted((touched & others) - {pin})
        if foreign:
            out.append("bad PIN %s %s shape %s lies on metal labelled %s" % (pin, layer, fmt(b), ",".join(foreign)))
    if seen_layers:
        out.append("note PORT shapes on non-metal layers not compared: %s" % ",".join(sorted(seen_layers)))

    # Each GDS label on a pin shape names a LEF pin.
    for m, texts in labels.items():
        for name, p in texts:
            on_pin = not pin_shapes[m].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()
            if on_pin and name not in others:
                out.append("bad GDS pin label %s on %s has no LEF PIN" % (name, m))

    # Each GDS pin shape (pin purpose) that carries a pin's label is covered by that pin's LEF shapes.
    for m, texts in labels.items():
        for poly in pin_shapes[m].each():
            pr = db.Region(poly)
            inside = sorted(set(name for name, p in texts
                                if not pr.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()))
            for name in inside:
                if name not in others:
                    continue
                cover = db.Region()
                for pin, layer, r in rects:
                    if pin == name and layer == m:
                        try:
                            cover.insert(box_of(r))
                        except ValueError:
                            pass
                if not (pr - cover).is_empty():
                    out.append("bad GDS pin shape of %s on %s at %s is not covered by LEF PIN %s" %
                               (name, m, fmt(pr.bbox()), name))

    # Metal covered by PIN or OBS shapes on its layer.
    for m, reg in metal.items():
        cover = db.Region()
        try:
            for _, layer, r in rects:
                if layer == m:
                    cover.insert(box_of(r))
            for layer, r in obs:
                if layer == m:
                    cover.insert(box_of(r))
        except ValueError as e:
            out.append("bad %s cover shape: %s" % (m, e))
            continue
        rest = (reg.merged() - cover).merged()
        if not rest.is_empty():
            out.append("bad %s metal not covered by PIN or OBS: %d region(s), first %s" %
                       (m, rest.count(), fmt(rest.bbox())))
    for line in dict.fromkeys(out):
        print(line)
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
