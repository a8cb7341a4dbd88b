# Test layouts for ovate_cells.checks.lu_b, drawn by tests/test_lu_b.py.
# Boxes are [x0, y0, x1, y1] in um on a 10 nm grid. "nplus" is Activ alone. "ties" is Activ under pSD with a
# contact under Metal1 in its middle, "bare_ties" the same without the contact, and "unwired_ties" with the
# contact but no Metal1. The test works out the largest distance from the boxes. In every case it lies on
# the 10 nm grid, at a corner, along an edge or at the centre of a ring.

# JUST PAST AND JUST INSIDE THE LIMIT
[[case]]
name = "diagonal_20_5"
fails = true
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[15.4, 11.3, 17.4, 13.3]]

[[case]]
name = "diagonal_19_5"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[14.6, 10.7, 16.6, 12.7]]

[[case]]
name = "edge_20_5"
fails = true
ties = [[0.0, 0.0, 1.0, 4.0]]
nplus = [[3.0, 0.0, 21.5, 4.0]]

[[case]]
name = "edge_19_5"
fails = false
ties = [[0.0, 0.0, 1.0, 4.0]]
nplus = [[3.0, 0.0, 20.5, 4.0]]

[[case]]
name = "edge_20_01"
fails = true
ties = [[0.0, 0.0, 1.0, 4.0]]
nplus = [[3.0, 0.0, 21.01, 4.0]]

[[case]]
name = "edge_at_limit"
fails = false
ties = [[0.0, 0.0, 1.0, 4.0]]
nplus = [[3.0, 0.0, 21.0, 4.0]]

# the farthest point is the middle of the N+ box, 20.5 um from all four bars, while its corners are 19.5 um
[[case]]
name = "ring_centre_20_5"
fails = true
ties = [[-1.0, -1.0, 42.0, 0.0], [-1.0, 41.0, 42.0, 42.0], [-1.0, 0.0, 0.0, 41.0], [41.0, 0.0, 42.0, 41.0]]
nplus = [[19.5, 19.5, 21.5, 21.5]]

[[case]]
name = "ring_centre_19_5"
fails = false
ties = [[-1.0, -1.0, 40.0, 0.0], [-1.0, 39.0, 40.0, 40.0], [-1.0, 0.0, 0.0, 39.0], [39.0, 0.0, 40.0, 39.0]]
nplus = [[18.5, 18.5, 20.5, 20.5]]

# L-shaped N+ from two overlapping boxes
[[case]]
name = "merged_l_shape"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[2.0, 0.0, 12.0, 1.0], [11.0, 0.0, 12.0, 9.0]]

# TWO N+ AREAS, THE FARTHER ONE FIRST AND LAST
[[case]]
name = "farther_on_the_right"
fails = false
ties = [[20.0, 0.0, 21.0, 1.0]]
nplus = [[8.0, 0.0, 10.0, 1.0], [30.0, 0.0, 36.0, 1.0]]

[[case]]
name = "farther_on_the_left"
fails = false
ties = [[20.0, 0.0, 21.0, 1.0]]
nplus = [[3.0, 0.0, 5.0, 1.0], [30.0, 0.0, 33.0, 1.0]]

[[case]]
name = "farther_beyond_on_the_right"
fails = true
ties = [[20.0, 0.0, 21.0, 1.0]]
nplus = [[8.0, 0.0, 10.0, 1.0], [30.0, 0.0, 42.0, 1.0]]

[[case]]
name = "farther_beyond_on_the_left"
fails = true
ties = [[20.0, 0.0, 21.0, 1.0]]
nplus = [[-1.0, 0.0, 5.0, 1.0], [30.0, 0.0, 33.0, 1.0]]

# TIES THAT DO NOT COUNT
[[case]]
name = "bare_tie_near"
fails = true
ties = [[26.0, 0.0, 27.0, 2.0]]
bare_ties = [[4.0, 0.0, 5.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]

[[case]]
name = "unwired_tie_near"
fails = true
ties = [[26.0, 0.0, 27.0, 2.0]]
unwired_ties = [[4.0, 0.0, 5.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]

[[case]]
name = "bare_tie_only"
fails = true
bare_ties = [[4.0, 0.0, 5.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]

# N+ IN AN NWELL
[[case]]
name = "nwell_far_area"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[2.0, 0.0, 4.0, 1.0], [40.0, 0.0, 42.0, 1.0]]
nwell = [[39.0, -1.0, 43.0, 2.0]]

[[case]]
name = "nwell_only_area"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[40.0, 0.0, 42.0, 1.0]]
nwell = [[39.0, -1.0, 43.0, 2.0]]

[[case]]
name = "no_nplus"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
