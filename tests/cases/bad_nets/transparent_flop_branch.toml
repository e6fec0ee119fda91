# a transparent latch setting with a flip-flop at the end of a branch
[[net]]
name = "garbled"
layer = "M4"
length_um = 150
clock_slew_ps = 30
victim = "victim"
latch = "transparent"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.branch]]
name = "side"
line = "victim"
at_um = 12
length_um = 30
receiver = "SDFHx2_ASAP7_75t_R"
