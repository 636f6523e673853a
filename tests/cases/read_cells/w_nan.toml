[[pair]]
name = "pair_good"
device = "sg13_lv_nmos"
w = 2.0
l = 0.5
fingers = 4

[[pair]]
name = "pair_bad"
device = "sg13_lv_nmos"
w = nan
l = 0.5
fingers = 4
