# a line with both a window and a clock offset
[[net]]
name = "garbled"
layer = "M4"
length_um = 120
clock_slew_ps = 30
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "other"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
clock_offset_ps = 5
window_ps = [-10, 10]
