[design.raised]
opamps = ["b1", "b1", "b1"]
order = [2, 1, 0]
gains = [2.0, 1.0, 1.0]
levels = [1500.0, 1500.0, 1500.0]
changes = {all = {load_bulk = "well", follower_bulk = "source"}, b1 = {out_ua = 200.0}}

[design.raised_common]
base = "raised"
changes = {all = {tail = "common", follower_bulk = "vss"}}
