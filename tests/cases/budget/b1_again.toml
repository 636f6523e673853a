[opamp.b1]
side_ua = 200.0
