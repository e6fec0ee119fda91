# a branch given by its name alone
[[net]]
name = "garbled"
layer = "M4"
length_um = 150
clock_slew_ps = 30
victim = "victim"
branch = ["side"]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
