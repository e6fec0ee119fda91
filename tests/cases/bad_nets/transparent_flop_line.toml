# a transparent latch setting with a flip-flop receiving a line
[[net]]
name = "garbled"
layer = "M4"
length_um = 120
clock_slew_ps = 30
victim = "victim"
latch = "transparent"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"
