# a branch of a line the net does not have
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
line = "bystander"
at_um = 12
length_um = 30
receiver = "DHLx1_ASAP7_75t_R"
