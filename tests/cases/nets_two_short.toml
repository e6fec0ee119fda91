# Two short glitch nets for the run in which one net's deck is garbled.

[[net]]
name = "m4_l20"
layer = "M4"
length_um = 20
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net]]
name = "m4_l25"
layer = "M4"
length_um = 25
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
