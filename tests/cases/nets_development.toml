# Development nets. Their lengths and clock slews are disjoint from the proof set's.

[[net]]
name = "m4_l100"
layer = "M4"
length_um = 100
clock_slew_ps = 20
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net]]
name = "m4_l250"
layer = "M4"
length_um = 250
clock_slew_ps = 20
victim = "victim"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
