[design.both]
opamps = ["b1", "b1", "b1"]
order = [2, 1, 0]
gains = [2.0, 1.0, 1.0]
levels = [1500.0, 1500.0, 1500.0]
changes = {all = {side_ua = 250.0}, b1 = {side_ua = 400.0}}
