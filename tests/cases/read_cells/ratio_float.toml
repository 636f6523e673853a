[[pair]]
name = "pair_good"
device = "sg13_lv_nmos"
w = 2.0
l = 0.5
fingers = 4

[[mirror]]
name = "mirror_bad"
device = "sg13_lv_nmos"
w = 2.0
l = 0.5
fingers = 2
ratio = [1, 2.0]
