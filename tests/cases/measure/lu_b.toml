# Test layouts for ovate_cells.checks.lu_b, drawn by tests/test_lu_b.py.
# Boxes are [x0, y0, x1, y1] in um on a 10 nm grid. "nplus" is Activ alone. "ties" is Activ under pSD with a
# contact under Metal1 in its middle, "bare_ties" the same without the contact, and "unwired_ties" with the
# contact but no Metal1. "nwell", "pwell_block", "nsd_block" and "digisub" are boxes on NWell, PWell:block,
# nSD:block and DigiSub.
# The test works out the largest distance from the boxes, sampled on the 10 nm grid, so every worst point
# lies on that grid. An N+ or tie box lies either inside a blocking box or clear of it, and a tie box crosses
# at most one DigiSub edge, because the test's own model handles no other overlap. "worst_x" and "worst_y"
# give the worst point of a case whose worst lies inside an N+ box, away from its corners and its centre.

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

# WORST POINT INSIDE THE N+ AREA
# The worst point of a bar between two ties lies where the two distances are equal, at x = 22.5 (21.5 um
# from both ties) and at x = 20.5 (19.5 um). The bar's centre is 20.0 and 19.0 um from the left tie.
[[case]]
name = "bar_middle_21_5"
fails = true
ties = [[0.0, 0.0, 1.0, 1.0], [44.0, 0.0, 45.0, 1.0]]
nplus = [[2.0, 0.0, 40.0, 1.0]]
worst_x = 22.5

[[case]]
name = "bar_middle_19_5"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0], [40.0, 0.0, 41.0, 1.0]]
nplus = [[2.0, 0.0, 38.0, 1.0]]
worst_x = 20.5

# The worst point is the centre of the ring's hole, (20.5, 20.5) and (19.5, 19.5), the one point as far from
# all four bars. The N+ box holds it 1 um right of the box's centre, which is only 19.5 and 18.5 um from the
# left bar, and its corners are nearer still.
[[case]]
name = "ring_off_centre_20_5"
fails = true
ties = [[-1.0, -1.0, 42.0, 0.0], [-1.0, 41.0, 42.0, 42.0], [-1.0, 0.0, 0.0, 41.0], [41.0, 0.0, 42.0, 41.0]]
nplus = [[17.5, 18.5, 21.5, 22.5]]
worst_x = 20.5
worst_y = 20.5

[[case]]
name = "ring_off_centre_19_5"
fails = false
ties = [[-1.0, -1.0, 40.0, 0.0], [-1.0, 39.0, 40.0, 40.0], [-1.0, 0.0, 0.0, 39.0], [39.0, 0.0, 40.0, 39.0]]
nplus = [[16.5, 17.5, 20.5, 21.5]]
worst_x = 19.5
worst_y = 19.5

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

[[case]]
name = "nwell_only_no_tie"
fails = false
nplus = [[40.0, 0.0, 42.0, 1.0]]
nwell = [[39.0, -1.0, 43.0, 2.0]]

# N+ UNDER PWELL:BLOCK OR NSD:BLOCK
# The far N+ box is 41 um from the tie. Under either block it is not N+ in PWell, and a block that only
# abuts it leaves it in.
[[case]]
name = "pwell_block_over_far_area"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[2.0, 0.0, 4.0, 1.0], [40.0, 0.0, 42.0, 1.0]]
pwell_block = [[39.0, -1.0, 43.0, 2.0]]

[[case]]
name = "pwell_block_beside_far_area"
fails = true
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[2.0, 0.0, 4.0, 1.0], [40.0, 0.0, 42.0, 1.0]]
pwell_block = [[42.0, -1.0, 46.0, 2.0]]

[[case]]
name = "nsd_block_over_far_area"
fails = false
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[2.0, 0.0, 4.0, 1.0], [40.0, 0.0, 42.0, 1.0]]
nsd_block = [[39.0, -1.0, 43.0, 2.0]]

[[case]]
name = "nsd_block_beside_far_area"
fails = true
ties = [[0.0, 0.0, 1.0, 1.0]]
nplus = [[2.0, 0.0, 4.0, 1.0], [40.0, 0.0, 42.0, 1.0]]
nsd_block = [[42.0, -1.0, 46.0, 2.0]]

# TIES OUTSIDE PWELL
# A tie under PWell:block or in NWell is no substrate tie, so the N+ box is 26 um from the far tie. nSD:block
# does not change pSD Activ, so a tie under it still counts.
[[case]]
name = "tie_under_pwell_block"
fails = true
ties = [[4.0, 0.0, 5.0, 2.0], [26.0, 0.0, 27.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]
pwell_block = [[3.5, -0.5, 5.5, 2.5]]

[[case]]
name = "tie_beside_pwell_block"
fails = false
ties = [[4.0, 0.0, 5.0, 2.0], [26.0, 0.0, 27.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]
pwell_block = [[5.0, -0.5, 7.0, 2.5]]

[[case]]
name = "tie_in_nwell"
fails = true
ties = [[4.0, 0.0, 5.0, 2.0], [26.0, 0.0, 27.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]
nwell = [[3.5, -0.5, 5.5, 2.5]]

[[case]]
name = "tie_under_nsd_block"
fails = false
ties = [[4.0, 0.0, 5.0, 2.0], [26.0, 0.0, 27.0, 2.0]]
nplus = [[0.0, 0.0, 2.0, 2.0]]
nsd_block = [[3.5, -0.5, 5.5, 2.5]]

# TIES CUT BY THE DIGISUB BORDER
# The kit takes the 1 nm inner border of DigiSub out of PWell, which cuts a tie box that crosses the DigiSub
# edge at x = 10 in two. Only the part that holds the contact counts. With the contact inside DigiSub that
# part begins at x = 10.001, so the N+ box on the left is 20.491 or 19.501 um from it, 1.001 um more than
# from the whole tie box. With the contact outside, the part ends at x = 10, and the N+ box inside DigiSub
# is 20.5 or 19.5 um from it, 1 um more than from the whole box.
[[case]]
name = "digisub_cut_tie_20_49"
fails = true
ties = [[9.0, 0.0, 13.0, 1.0]]
nplus = [[-10.49, 0.0, -8.49, 1.0]]
digisub = [[10.0, -5.0, 40.0, 5.0]]

[[case]]
name = "digisub_cut_tie_19_5"
fails = false
ties = [[9.0, 0.0, 13.0, 1.0]]
nplus = [[-9.5, 0.0, -7.5, 1.0]]
digisub = [[10.0, -5.0, 40.0, 5.0]]

[[case]]
name = "digisub_outer_tie_20_5"
fails = true
ties = [[7.0, 0.0, 11.0, 1.0]]
nplus = [[28.5, 0.0, 30.5, 1.0]]
digisub = [[10.0, -5.0, 40.0, 5.0]]

[[case]]
name = "digisub_outer_tie_19_5"
fails = false
ties = [[7.0, 0.0, 11.0, 1.0]]
nplus = [[27.5, 0.0, 29.5, 1.0]]
digisub = [[10.0, -5.0, 40.0, 5.0]]

# N+ ACROSS A DIGISUB EDGE
# The inside of DigiSub stays PWell, so the part of the N+ box past the edge at x = 10 is measured.
[[case]]
name = "digisub_across_nplus_20_5"
fails = true
ties = [[0.0, 0.0, 1.0, 4.0]]
nplus = [[3.0, 0.0, 21.5, 4.0]]
digisub = [[10.0, -5.0, 40.0, 10.0]]

[[case]]
name = "digisub_across_nplus_19_5"
fails = false
ties = [[0.0, 0.0, 1.0, 4.0]]
nplus = [[3.0, 0.0, 20.5, 4.0]]
digisub = [[10.0, -5.0, 40.0, 10.0]]
