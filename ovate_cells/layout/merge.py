import os
import sys

import pya


def fail(message):
    # klayout -zz -r exits 0 on sys.exit("text"), so the status is given as a number
    sys.stderr.write("ERROR: merge: %s\n" % message)
    sys.stderr.flush()
    sys.exit(1)


def merge(paths, out_path):
    if not paths:
        fail("no cell files given, so there is nothing to merge")
    library = pya.Layout()
    library.dbu = 0.001
    for path in paths:
        if not os.path.isfile(path):
            fail("%s is missing" % path)
        part = pya.Layout()
        part.read(path)
        tops = part.top_cells()
        if len(tops) != 1:
            fail("%s has %d top cells, expected one" % (path, len(tops)))
        if library.cell(tops[0].name) is not None:
            fail("cell %s comes twice" % tops[0].name)
        target = library.create_cell(tops[0].name)
        target.copy_tree(tops[0])
    library.write(out_path)
    print("merge: wrote %s with %d cells" % (out_path, len(paths)))


if "cells" not in globals() or "out" not in globals():
    fail("give -rd out=LIBRARY.gds -rd cells=\"A.gds B.gds\"")
merge(cells.split(), out)  # noqa: F821 (set by -rd)
