# Test layouts for ovate_cells.checks.wide_metal, drawn by tests/test_wide_metal.py.
# Boxes are [x0, y0, x1, y1] in um, keyed by layer. The test works out the smallest space of every rule from
# the boxes, unless a case gives "smallest" itself (shapes that merge). "rule" names the rule the case is
# about and "fails" whether that rule is broken, and "kit_misses" marks a broken rule that the kit's own deck
# does not flag. A line exactly as wide as the rule's width is not a wide line, as in the kit's deck, where
# sized(-w/2) removes it.

# METAL2 TO METAL5, LINES WIDER THAN 0.39 UM OVER A RUN ABOVE 1 UM
[[case]]
name = "metal2_space_under"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.63, 1.1, 0.83]]

[[case]]
name = "metal2_space_at_limit"
rule = "Metal2 wide 0.39/1.0"
fails = false
Metal2 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.64, 1.1, 0.84]]

[[case]]
name = "metal2_space_just_under"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.635, 1.1, 0.835]]

[[case]]
name = "metal2_width_at_limit"
rule = "Metal2 wide 0.39/1.0"
fails = false
Metal2 = [[0.0, 0.0, 5.0, 0.39], [0.0, 0.62, 1.1, 0.82]]

[[case]]
name = "metal2_width_just_over"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 5.0, 0.395], [0.0, 0.625, 1.1, 0.825]]

[[case]]
name = "metal2_run_at_limit"
rule = "Metal2 wide 0.39/1.0"
fails = false
Metal2 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.63, 1.0, 0.83]]

[[case]]
name = "metal2_run_just_over"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.63, 1.005, 0.83]]

[[case]]
name = "metal2_short_run_narrow_space"
rule = "Metal2 wide 0.39/1.0"
fails = false
Metal2 = [[0.0, 0.0, 5.0, 0.4], [2.0, 0.61, 2.9, 0.81]]

[[case]]
name = "metal2_vertical"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 0.4, 5.0], [-0.43, 1.0, -0.23, 2.5]]

[[case]]
name = "metal2_smaller_second"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 8.0, 0.4], [0.5, 0.63, 2.0, 0.83], [4.0, 0.62, 5.5, 0.82]]

[[case]]
name = "metal2_smaller_first"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 8.0, 0.4], [0.5, 0.62, 2.0, 0.82], [4.0, 0.63, 5.5, 0.83]]

[[case]]
name = "metal2_smaller_below"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 8.0, 0.4], [0.5, 0.63, 2.0, 0.83], [4.0, -0.42, 5.5, -0.22]]

[[case]]
name = "metal2_wide_pair"
rule = "Metal2 wide 0.39/1.0"
fails = true
kit_misses = true
Metal2 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.63, 1.1, 1.03]]

[[case]]
name = "metal2_equal_gaps"
rule = "Metal2 wide 0.39/1.0"
fails = true
Metal2 = [[0.0, 0.0, 8.0, 0.4], [0.5, 0.63, 2.0, 0.83], [0.5, -0.43, 2.0, -0.23]]

[[case]]
name = "metal2_abutting_halves"
rule = "Metal2 wide 0.39/1.0"
fails = true
smallest = 0.23
Metal2 = [[0.0, 0.0, 5.0, 0.2], [0.0, 0.2, 5.0, 0.4], [0.0, 0.63, 1.1, 0.83]]

[[case]]
name = "metal2_narrow_arm"
rule = "Metal2 wide 0.39/1.0"
fails = false
smallest = "none"
Metal2 = [[0.0, 0.0, 2.0, 2.0], [2.0, 0.85, 5.0, 1.15], [2.5, 1.37, 5.0, 1.57]]

[[case]]
name = "metal4_space_under"
rule = "Metal4 wide 0.39/1.0"
fails = true
Metal4 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.63, 1.1, 0.83]]

[[case]]
name = "metal5_space_at_limit"
rule = "Metal5 wide 0.39/1.0"
fails = false
Metal5 = [[0.0, 0.0, 5.0, 0.4], [0.0, 0.64, 1.1, 0.84]]

# METAL2 TO METAL5, LINES WIDER THAN 10 UM OVER A RUN ABOVE 10 UM
[[case]]
name = "metal3_wide_pair_under"
rule = "Metal3 wide 10.0/10.0"
fails = true
kit_misses = true
Metal3 = [[0.0, 0.0, 10.5, 10.1], [0.0, 10.69, 10.5, 20.79]]

[[case]]
name = "metal3_wide_pair_at_limit"
rule = "Metal3 wide 10.0/10.0"
fails = false
Metal3 = [[0.0, 0.0, 10.5, 10.1], [0.0, 10.7, 10.5, 20.8]]

[[case]]
name = "metal3_wide_beside_narrow_under"
rule = "Metal3 wide 10.0/10.0"
fails = true
Metal3 = [[0.0, 0.0, 10.5, 10.1], [0.0, 10.69, 10.5, 10.89]]

[[case]]
name = "metal3_run_at_limit"
rule = "Metal3 wide 10.0/10.0"
fails = false
Metal3 = [[0.0, 0.0, 10.5, 10.1], [0.0, 10.69, 10.0, 10.89]]

[[case]]
name = "metal2_wide_width_at_limit"
rule = "Metal2 wide 10.0/10.0"
fails = false
Metal2 = [[0.0, 0.0, 10.5, 10.0], [0.0, 10.59, 10.5, 10.79]]

[[case]]
name = "metal2_wide_width_just_over"
rule = "Metal2 wide 10.0/10.0"
fails = true
Metal2 = [[0.0, 0.0, 10.5, 10.005], [0.0, 10.595, 10.5, 10.795]]

# METAL1
[[case]]
name = "metal1_space_under"
rule = "Metal1 wide 0.3/1.0"
fails = true
Metal1 = [[0.0, 0.0, 5.0, 0.31], [0.0, 0.52, 1.1, 0.72]]

[[case]]
name = "metal1_space_at_limit"
rule = "Metal1 wide 0.3/1.0"
fails = false
Metal1 = [[0.0, 0.0, 5.0, 0.31], [0.0, 0.53, 1.1, 0.73]]

[[case]]
name = "metal1_width_at_limit"
rule = "Metal1 wide 0.3/1.0"
fails = false
Metal1 = [[0.0, 0.0, 5.0, 0.3], [0.0, 0.51, 1.1, 0.71]]

[[case]]
name = "metal1_wide_beside_narrow_under"
rule = "Metal1 wide 10.0/10.0"
fails = true
Metal1 = [[0.0, 0.0, 10.5, 10.1], [0.0, 10.69, 10.5, 10.89]]

[[case]]
name = "metal1_wide_beside_narrow_at_limit"
rule = "Metal1 wide 10.0/10.0"
fails = false
Metal1 = [[0.0, 0.0, 10.5, 10.1], [0.0, 10.7, 10.5, 10.9]]

[[case]]
name = "metal1_wide_width_at_limit"
rule = "Metal1 wide 10.0/10.0"
fails = false
Metal1 = [[0.0, 0.0, 10.5, 10.0], [0.0, 10.59, 10.5, 10.79]]

[[case]]
name = "metal1_wide_width_just_over"
rule = "Metal1 wide 10.0/10.0"
fails = true
Metal1 = [[0.0, 0.0, 10.5, 10.005], [0.0, 10.595, 10.5, 10.795]]

# TOPMETAL2, LINES WIDER THAN 5 UM OVER A RUN ABOVE 50 UM
[[case]]
name = "topmetal2_pair_under"
rule = "TopMetal2 wide 5.0/50.0"
fails = true
kit_misses = true
TopMetal2 = [[0.0, 0.0, 51.0, 5.1], [0.0, 10.0, 51.0, 15.1]]

[[case]]
name = "topmetal2_pair_at_limit"
rule = "TopMetal2 wide 5.0/50.0"
fails = false
TopMetal2 = [[0.0, 0.0, 51.0, 5.1], [0.0, 10.1, 51.0, 15.2]]

[[case]]
name = "topmetal2_beside_narrow_under"
rule = "TopMetal2 wide 5.0/50.0"
fails = true
TopMetal2 = [[0.0, 0.0, 51.0, 5.1], [0.0, 10.0, 51.0, 12.0]]

[[case]]
name = "topmetal2_run_at_limit"
rule = "TopMetal2 wide 5.0/50.0"
fails = false
TopMetal2 = [[0.0, 0.0, 51.0, 5.1], [0.0, 10.0, 50.0, 12.0]]

[[case]]
name = "topmetal2_width_at_limit"
rule = "TopMetal2 wide 5.0/50.0"
fails = false
TopMetal2 = [[0.0, 0.0, 51.0, 5.0], [0.0, 9.9, 51.0, 11.9]]

[[case]]
name = "topmetal2_width_just_over"
rule = "TopMetal2 wide 5.0/50.0"
fails = true
TopMetal2 = [[0.0, 0.0, 51.0, 5.005], [0.0, 9.905, 51.0, 11.905]]

[[case]]
name = "topmetal2_under_inductor"
rule = "TopMetal2 wide 5.0/50.0"
fails = false
smallest = "none"
TopMetal2 = [[0.0, 0.0, 51.0, 5.1], [0.0, 10.0, 51.0, 12.0]]
IND = [[-1.0, -1.0, 52.0, 6.0]]

# The marker takes metal out of the wide lines only, so a marked neighbour still counts.
[[case]]
name = "topmetal2_beside_marked_neighbour"
rule = "TopMetal2 wide 5.0/50.0"
fails = true
TopMetal2 = [[0.0, 0.0, 51.0, 5.1], [0.0, 10.0, 51.0, 12.0]]
IND = [[-1.0, 9.0, 52.0, 13.0]]
