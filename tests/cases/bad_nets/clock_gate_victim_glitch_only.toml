# a clock-gate victim with glitch scenarios only
[[net]]
name = "garbled"
layer = "M4"
length_um = 120
clock_slew_ps = 30
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "victim"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
