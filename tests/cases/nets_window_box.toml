# A development net kept out of make run, since its reference searches a window box of two
# aggressors in some 70 runs a scenario. make studies runs it.

# Two aggressors with overlapping 40 ps windows, one opposed, so the reference searches a window box with both crossings.
[[net]]
name = "m4_l155_ww"
layer = "M4"
length_um = 155
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-30, 10]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-10, 30]
opposed = true
