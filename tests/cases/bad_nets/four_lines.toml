# a four-line net, which is not built yet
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
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "neighbour"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "fourth"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
