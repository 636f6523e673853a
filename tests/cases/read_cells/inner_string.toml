[[pair]]
name = "pair_good"
device = "sg13_lv_nmos"
w = 2.0
l = 0.5
fingers = 4

[[guard_ring]]
name = "ring_bad"
kind = "ptap"
width = 0.5
inner = [0, 0, "10", 6]
