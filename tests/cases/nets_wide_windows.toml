# Two aggressors whose 120 ps windows ask the reference for more runs than its fixed count.
[[net]]
name = "m4_l155_wide"
layer = "M4"
length_um = 155
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-60, 60]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-60, 60]
opposed = true
