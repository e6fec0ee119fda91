# a clock-gate victim with the default scenarios, glitch among them
[[net]]
name = "garbled"
layer = "M4"
length_um = 120
clock_slew_ps = 30
victim = "victim"

[[net.line]]
name = "victim"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
