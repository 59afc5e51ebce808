# pa_cal fill
#
# Makes the fill cell of the routed block: the kit's own KLayout filler
# (Activ and GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, with the
# kit's patterns and spacings) over the die, less a keep-out band at its
# edge. The kit's filler fills the inside of a seal ring (EdgeSeal) only;
# the block has none, so a temporary EdgeSeal frame is drawn around that
# area and dropped again: only the fill pattern instances are kept, in one
# cell PA_CAL_FILL at the design's origin. run.sh merges it into the final
# GDS through the flow's SEAL_GDS.
#
#   klayout -b -r flow/fill.py -rd in_gds=GDS -rd out_gds=FILL -rd kit=DIR
#
# in_gds is the routed block before fill (the flow's 6_final.gds after
# finish, with the flow's metal fill in the core); kit is the PDK's
# libs.tech/klayout. Stops with exit 1 when the die is not found, the
# kit's filler fails, or a layer gets no fill.
import os
import subprocess
import sys
import tempfile

import pya

# Name the fill cell and the pattern cells the kit's filler makes
FILL_CELL = "PA_CAL_FILL"
PATTERNS = ["Act_FILL_CELL", "GatP_FILL_CELL",
            "Met1_M_FILL_CELL", "Met2_M_FILL_CELL", "Met3_M_FILL_CELL",
            "Met4_M_FILL_CELL", "Met5_M_FILL_CELL",
            "TM1_FILL_CELL", "TM2_FILL_CELL"]
# Keep fill 1.1 um inside the die: the widest space the kit asks of fill
# to drawn shapes (AFil.c, GFil.d), so a neighbour's shapes clear it
KEEP_OUT_UM = 1.1
# Draw the temporary frame 1 um wide
FRAME_UM = 1.0


def fail(msg):
    print("fill.py: " + msg, file=sys.stderr)
    sys.exit(1)


def die_box(layout, top):
    """Return the die: the top cell's own PR boundary (189/4) from the DEF DIEAREA."""
    li = layout.find_layer(189, 4)
    if li is None:
        fail("no PR boundary layer 189/4 in " + in_gds)
    boxes = [s.bbox() for s in top.shapes(li).each()]
    if len(boxes) != 1:
        fail("expected one die boundary in the top cell, found %d" % len(boxes))
    return boxes[0]


def main():
    for name in ("in_gds", "out_gds", "kit"):
        if name not in globals():
            fail("missing -rd " + name)
    filler = os.path.join(kit, "tech", "scripts", "filler.py")
    if not os.path.isfile(filler):
        fail("no kit filler " + filler)

    # Read the block and find its die
    layout = pya.Layout()
    layout.read(in_gds)
    top = layout.top_cell()
    die = die_box(layout, top)
    keep = int(round(KEEP_OUT_UM / layout.dbu))
    frame = int(round(FRAME_UM / layout.dbu))
    inner = die.enlarged(-keep, -keep)

    # Draw the temporary EdgeSeal frame around the area to fill
    ring = pya.Region(inner.enlarged(frame, frame)) - pya.Region(inner)
    top.shapes(layout.layer(39, 0)).insert(ring)

    with tempfile.TemporaryDirectory() as tmp:
        framed = os.path.join(tmp, "framed.gds")
        filled = os.path.join(tmp, "filled.gds")
        layout.write(framed)

        # Run the kit's filler in batch mode, as its own header says
        env = dict(os.environ)
        env["PDK_ROOT"] = os.path.dirname(os.path.dirname(os.path.dirname(kit)))
        env["PDK"] = os.path.basename(os.path.dirname(os.path.dirname(kit)))
        cmd = ["klayout", "-zz", "-r", filler, "-rd", "output_file=" + filled, framed]
        run = subprocess.run(cmd, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        print(run.stdout, end="")
        if run.returncode != 0 or not os.path.isfile(filled):
            fail("the kit's filler failed (exit %d)" % run.returncode)

        # Keep only the pattern instances, in the fill cell
        result = pya.Layout()
        result.read(filled)
    ftop = result.top_cell()
    if ftop.name != top.name:
        fail("the filler's top cell is %s, not %s" % (ftop.name, top.name))
    count = dict((p, 0) for p in PATTERNS)
    for inst in list(ftop.each_inst()):
        name = inst.cell.name
        if name.endswith("_FILL_CELL"):
            if name in count:
                count[name] += inst.size()
        else:
            inst.delete()
    ftop.clear_shapes()
    for ci in [c.cell_index() for c in result.top_cells() if c.cell_index() != ftop.cell_index()]:
        result.delete_cell_rec(ci)
    ftop.name = FILL_CELL

    # Check every layer got fill
    for p in PATTERNS:
        print("fill.py: %s x %d" % (p, count[p]))
        if count[p] == 0:
            fail("no %s placed" % p)
    for c in result.each_cell():
        for li in result.layer_indexes():
            info = result.get_info(li)
            if not c.shapes(li).is_empty() and info.datatype != 22:
                fail("cell %s holds shapes on %d/%d, not fill" % (c.name, info.layer, info.datatype))
    result.write(out_gds)
    print("fill.py: wrote %s (fill inside %s um)" % (out_gds, inner.to_dtype(result.dbu)))


main()
