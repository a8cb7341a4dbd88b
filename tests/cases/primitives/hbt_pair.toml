[[hbt_pair]]
name = "hbt_pair_nx1"       # latch pair
nx = 1

[[hbt_pair]]
name = "hbt_pair_nx2"       # main pair
nx = 2
