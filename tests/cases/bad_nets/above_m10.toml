# a net with M10 above, a layer the technology LEF does not name
[[net]]
name = "garbled"
layer = "M4"
above = "M10"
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
