# a branch one segment past the receiver pin
[[net]]
name = "garbled"
layer = "M4"
length_um = 150
clock_slew_ps = 30
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.branch]]
name = "side"
line = "victim"
at_um = 156
length_um = 30
receiver = "DHLx1_ASAP7_75t_R"
