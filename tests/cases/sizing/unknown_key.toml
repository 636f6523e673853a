# Sizing choices of the two op-amp sets. Widths come from the gm/ID table at the design corner, in fingers of
# finger_w (the table's own finger width), with the currents, en, gain and output stack of the budget's groups in
# cells/opamp_targets.toml. The search lists are tried in every combination, and the candidate with the highest
# least GBW over the locked corners that meets every rule is written to cells/opamp.toml.

[opamp_b1]
speed = 2
targets = "biquad1"
design_corner = "slow_hot"
pair = {gm_id = 13.0, l = 0.13, finger_w = 2.0}
loads = {gm_id = 10.0, l = 0.13, finger_w = 2.0}
follower = {gm_id = 19.0, l = 0.13, finger_w = 2.0}
shifter = {gm_id = 15.0, l = 0.13, finger_w = 2.0}
cross_ratio = 0.91
ratio_margin = 0.09
headroom_v = 0.05
vocm_v = 0.2387
phase_margin_deg = 45.0
gbw_tolerance = 0.03
ratio_pelgrom_um = 0.04
ratio_sigmas = 4.0
sink = [10.0, 0.5]
shifter_source = [2.0, 1.0]
degeneration_ohm = 10.0
degeneration_um = [10.0, 0.5]
search = {pair_gm_id = [10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0], loads_gm_id = [7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0], loads_l = [0.13, 0.18], follower_gm_id = [14.0, 16.0, 18.0, 20.0, 22.0], shifter_gm_id = [10.0, 12.0, 14.0, 16.0, 18.0]}

[opamp_rest]
targets = "rest"
design_corner = "slow_hot"
pair = {gm_id = 13.0, l = 0.13, finger_w = 2.0}
loads = {gm_id = 10.0, l = 0.13, finger_w = 2.0}
follower = {gm_id = 16.0, l = 0.13, finger_w = 2.0}
shifter = {gm_id = 15.0, l = 0.13, finger_w = 2.0}
cross_ratio = 0.91
ratio_margin = 0.09
headroom_v = 0.05
vocm_v = 0.21
phase_margin_deg = 45.0
gbw_tolerance = 0.03
ratio_pelgrom_um = 0.04
ratio_sigmas = 4.0
sink = [10.0, 0.5]
shifter_source = [2.0, 1.0]
degeneration_ohm = 10.0
degeneration_um = [10.0, 0.5]
search = {pair_gm_id = [10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0], loads_gm_id = [7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0], loads_l = [0.13, 0.18], follower_gm_id = [14.0, 16.0, 18.0, 20.0, 22.0], shifter_gm_id = [10.0, 12.0, 14.0, 16.0, 18.0]}
