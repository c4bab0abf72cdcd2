# Activ and GatPoly fill for the sequencer's final GDS, drawn by the kit's own filler macro
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP.lym, run as the kit's
# scripts/filler.py runs it). The stock flow fills only the metals (flow/fill.json); no layer of the
# platform's LEF is Activ, so OpenROAD can't fill it. Run by flow/run.sh:
#   klayout -zz -r flow/fill_feol.py -rd out_gds=OUT IN
# The kit's macro fills only inside a seal ring (EdgeSeal.holes, layer 39/0), and a hard macro has
# none: a frame on 39/0 is drawn just outside the die for the fill and removed before writing, so
# the fill covers the die and the written GDS has no 39/0 shape. Prints the count of fill shapes on
# each layer; an empty fill, a GDS that already has 39/0 shapes or any error ends it non-zero.
import os
import sys

import pya


def fail(msg):
    print(f"fill_feol.py: {msg}", file=sys.stderr)
    sys.exit(1)


try:
    out_gds  # noqa: F821 (set with -rd)
except NameError:
    fail("set -rd out_gds=PATH")

macro = os.path.join(os.environ.get("PDK_ROOT", ""),
                     "ihp-sg13g2/libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP.lym")
if not os.path.isfile(macro):
    fail(f"no {macro}")

cv = pya.CellView.active()
if not cv.is_valid():
    fail("no layout loaded (give the input GDS as the last argument)")
layout = cv.layout()
if len(layout.top_cells()) != 1:
    fail(f"expected one top cell, found {len(layout.top_cells())}")
top = layout.top_cell()
seal = layout.layer(39, 0)
if not top.begin_shapes_rec(seal).at_end():
    fail("the input already has EdgeSeal (39/0) shapes")

# The die: the extent of the flow's GDS, which is also the area the kit's density rules divide by.
die = top.dbbox()
print(f"fill_feol.py: die {die}")
frame = pya.DPolygon(die.enlarged(1.0, 1.0))
frame.insert_hole(pya.DBox(die))
top.shapes(seal).insert(frame)

try:
    pya.Macro(macro).run()
except Exception as e:  # the macro's own errors: no fill is no pass
    fail(f"the kit's filler failed: {e}")

layout.clear_layer(seal)
counts = {}
for name, (lay, dt) in {"Activ:filler": (1, 22), "GatPoly:filler": (5, 22)}.items():
    it = top.begin_shapes_rec(layout.layer(lay, dt))
    n = 0
    while not it.at_end():
        n += 1
        it.next()
    counts[name] = n
    print(f"fill_feol.py: {name} shapes = {n}")
if min(counts.values()) == 0:
    fail("the kit's filler drew no fill on some layer")
if top.dbbox() != die:
    fail(f"the fill moved the layout's extent from {die} to {top.dbbox()}")
layout.write(out_gds)
