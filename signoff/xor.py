"""Ixthal sign-off, kit XOR gate (issue item 6i).

Compares each generated cell's Activ, GatPoly and Metal1 (drawing layers, flattened and merged) with every
cell of the kit's standard-cell GDS (libs.ref/sg13g2_stdcell/gds under $PDK_ROOT/ihp-sg13g2). A generated
cell counts as equal to a kit cell when all three layers XOR to empty after both are moved to a common
origin. The origin is the lower-left corner of the bounding box of the three layers together: if the
layers of two cells coincide under any translation, that translation is the difference of these corners,
so a copy shifted by any offset (including one aligned at its prBoundary corner) is found. The generated
cell is also compared mirrored (FN, FS) and rotated by 180 degrees (S), so a mirrored copy is found too.

Usage: python3 xor.py [--kit KIT.gds] NAME=CELL.gds [NAME=CELL.gds ...]
Prints `GATE xor <cell> PASS no kit cell equal (N compared)` or
`GATE xor <cell> FAIL equal to <kitcell>` (or FAIL <reason>) per cell; exits 0 only if all are PASS.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

LAYER_NAMES = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
verdicts = []



def stage_note(path):
    """'; synthesis failed: <error>' when synth/synth.mk recorded a failure beside the missing GDS (signoff/stage.tcl)."""
    f = os.path.join(os.path.dirname(os.path.abspath(path)), "synth.failed")
    if os.path.isfile(f):
        with open(f) as h:
            e = h.read().strip()
        return "; synthesis failed: %s" % (e or "no error recorded")
    return ""

def gate(subject, verdict, figure):
    figure = " ".join(str(figure).split())
    print("GATE xor %s %s %s" % (subject, verdict, figure))
    sys.stdout.flush()
    verdicts.append(verdict)


def layers_of(db, layout, cell, lds):
    regs = []
    for ld in lds:
        li = layout.find_layer(*ld)
        if li is None:
            regs.append(db.Region())
        else:
            regs.append(db.Region(cell.begin_shapes_rec(li)).merged())
    return regs


def normalised(db, regs, trans):
    """Apply trans to all layers, then move the lower-left of their common bbox to (0, 0)."""
    moved = [r.transformed(trans) for r in regs]
    box = db.Box()
    for r in moved:
        box += r.bbox()
    if box.empty():
        return None, None
    shift = db.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in moved], db.Box(0, 0, box.width(), box.height())


def main(argv):
    kit = None
    subjects = []
    args = list(argv[1:])
    while args:
        a = args.pop(0)
        if a == "--kit":
            if not args:
                gate("?", "FAIL", "--kit needs a file")
                return 1
            kit = args.pop(0)
        elif "=" in a and not a.startswith("-"):
            name, path = a.split("=", 1)
            subjects.append((name, path))
        else:
            gate("?", "FAIL", "unknown argument %s" % a)
            return 1
    if not subjects:
        gate("?", "FAIL", "usage: xor.py [--kit KIT.gds] NAME=CELL.gds ...")
        return 1

    try:
        import klayout.db as db
        from common_layers import kit_layer, kit_path
        lds = [kit_layer(n) for n in LAYER_NAMES]
        if kit is None:
            kit = kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
        if not os.path.isfile(kit) or os.path.getsize(kit) == 0:
            raise RuntimeError("kit GDS %s missing or empty" % kit)
        kly = db.Layout()
        kly.read(kit)
    except Exception as e:
        for name, _ in subjects:
            gate(name, "FAIL", "cannot start: %s" % e)
        return 1

    kit_cells = []
    for kc in kly.each_cell():
        regs, box = normalised(db, layers_of(db, kly, kc, lds), db.Trans())
        kit_cells.append((kc.name, regs, box, kly.dbu))
    if not kit_cells:
        for name, _ in subjects:
            gate(name, "FAIL", "kit GDS %s holds no cells" % kit)
        return 1

    orients = (("N", db.Trans()), ("FN", db.Trans(db.Trans.M90, 0, 0)),
               ("FS", db.Trans(db.Trans.M0, 0, 0)), ("S", db.Trans(db.Trans.R180, 0, 0)))
    for name, path in subjects:
        try:
            if not os.path.isfile(path) or os.path.getsize(path) == 0:
                raise RuntimeError("GDS %s missing or empty%s" % (path, stage_note(path)))
            ly = db.Layout()
            ly.read(path)
            cell = ly.cell(name)
            if cell is None:
                raise RuntimeError("GDS %s has no cell %s" % (path, name))
            if abs(ly.dbu - kly.dbu) > 1e-12:
                raise RuntimeError("database unit %g differs from the kit's %g" % (ly.dbu, kly.dbu))
            base = layers_of(db, ly, cell, lds)
            if all(r.is_empty() for r in base):
                raise RuntimeError("no shapes on %s: nothing to compare" % ", ".join(LAYER_NAMES))
            variants = [(o, normalised(db, base, t)) for o, t in orients]
            equal = []
            compared = 0
            for kname, kregs, kbox, _ in kit_cells:
                compared += 1
                if kregs is None:
                    continue
                for o, (regs, box) in variants:
                    if box != kbox:
                        continue
                    if all((r ^ k).is_empty() for r, k in zip(regs, kregs)):
                        equal.append(kname if o == "N" else "%s (%s)" % (kname, o))
                        break
            if equal:
                gate(name, "FAIL", "equal to %s" % ", ".join(equal))
            else:
                gate(name, "PASS", "no kit cell equal (%d compared)" % compared)
        except Exception as e:
            gate(name, "FAIL", str(e))
    return 0 if verdicts and all(v == "PASS" for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
