[opamp.spare]
pair = [64.0, 0.13, 32]
diode = [30.0, 0.13, 15]
cross = [28.5, 0.13, 15]
follower = [80.0, 0.13, 40]
sink = [5.0, 0.5, 1]
shifter = [40.0, 0.13, 20]
shifter_source = [3.0, 0.5, 1]
side_ua = 390.0
out_ua = 300.0
shift_ua = 250.0

[design.spared]
opamps = ["b1", "b1", "b1"]
order = [2, 1, 0]
gains = [2.0, 1.0, 1.0]
levels = [1500.0, 1500.0, 1500.0]
changes = {spare = {side_ua = 400.0}}
