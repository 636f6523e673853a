[design.borrowed]
opamps = ["b1", "b1", "b1"]
order = [2, 1, 0]
gains = [2.0, 1.0, 1.0]
levels = [1500.0, 1500.0, 1500.0]
passives = "nokit"
