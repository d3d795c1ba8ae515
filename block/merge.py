# merge.py - KLayout: routed DEF + the cells' GDS -> one merged GDS (instances of each cell's own GDS).
#
#   klayout -b -r block/merge.py -rd def=X.def -rd top=TOP -rd lefs="tech_site.lef A.lef B.lef" \
#           -rd gds="A.gds B.gds" -rd out=TOP.gds
#
# The DEF is read with the kit's KLayout technology (layer map sg13g2.map from $PDK_ROOT): routes and vias on the
# drawing datatype, the DEF's pins on the pin datatype with their names as labels on the text datatype (the kit's
# LVS reads top-level pin names from labels). Each placed cell is then emptied of its LEF view and filled from the
# cell's GDS (same cell name), as a placer's stream-out does. The script fails (exit 1) when a cell of the DEF has no
# GDS, a GDS has no cell of its name, a cell ends up empty, or an orphan cell is left.
import os
import sys

import pya


def fail(msg):
    print("MERGE ERROR " + msg)
    sys.exit(1)


def need(name):
    v = globals().get(name)
    if v is None or str(v).strip() == "":
        fail("missing -rd %s=..." % name)
    return str(v)


def main():
    os.environ["PDK"] = "ihp-sg13g2"
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    techdir = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech")
    lyt = os.path.join(techdir, "sg13g2.lyt")
    lmap = os.path.join(techdir, "sg13g2.map")
    in_def, top, out = need("def"), need("top"), need("out")
    lefs, gdss = need("lefs").split(), need("gds").split()
    for f in [lyt, lmap, in_def] + lefs + gdss:
        if not os.path.isfile(f):
            fail("missing input " + f)

    tech = pya.Technology()
    tech.load(lyt)
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.map_file = lmap
    cfg.read_lef_with_def = False
    cfg.lef_files = [os.path.abspath(f) for f in lefs]
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False

    ly = pya.Layout()
    ly.read(in_def, opt)
    if not ly.has_cell(top):
        fail("DEF %s has no design %s" % (in_def, top))
    topc = ly.cell(top)

    # cells placed by the DEF (everything under top that is not a via made by the reader)
    placed = set()
    for ci in topc.each_child_cell():
        name = ly.cell(ci).name
        if not name.startswith("VIA_"):
            placed.add(name)
    for name in placed:
        ly.cell(name).clear()

    # each cell's GDS must hold a cell of the same name; reading merges it into the emptied cell
    have = set()
    for g in gdss:
        probe = pya.Layout()
        probe.read(g)
        names = set(c.name for c in probe.each_cell())
        have |= names
        ly.read(g)
    missing = sorted(placed - have)
    if missing:
        fail("no GDS for placed cell(s): " + " ".join(missing))

    # copy the tree under top into a fresh layout; keep only layers with a GDS number
    res = pya.Layout()
    res.dbu = ly.dbu
    rtop = res.create_cell(top)
    rtop.copy_tree(topc)
    drop = [li for li in res.layer_indexes() if res.get_info(li).layer < 0]
    for li in drop:
        print("MERGE note: dropping layer without a GDS number: %s" % res.get_info(li))
        res.delete_layer(li)
    errors = []
    for c in res.each_cell():
        if c.is_empty() or c.bbox().empty():
            errors.append("empty cell " + c.name)
        if c.name != top and c.parent_cells() == 0:
            errors.append("orphan cell " + c.name)
    if errors:
        fail("; ".join(errors))
    res.write(out)
    insts = sum(1 for _ in res.cell(top).each_inst())
    print("MERGE done %s: %d instances, %d cells -> %s" % (top, insts, res.cells(), out))


main()
