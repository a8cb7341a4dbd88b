import sys

import pya

if "cells" not in globals() or "out" not in globals():
    sys.exit("merge: give -rd out=LIBRARY.gds -rd cells=\"A.gds B.gds\"")
paths = cells.split()  # noqa: F821 (set by -rd)
if not paths:
    sys.exit("merge: no cell files given")

library = pya.Layout()
library.dbu = 0.001
for path in paths:
    part = pya.Layout()
    part.read(path)
    tops = part.top_cells()
    if len(tops) != 1:
        sys.exit(f"merge: {path} has {len(tops)} top cells, expected one")
    if library.cell(tops[0].name) is not None:
        sys.exit(f"merge: cell {tops[0].name} comes twice")
    target = library.create_cell(tops[0].name)
    target.copy_tree(tops[0])

library.write(out)  # noqa: F821
