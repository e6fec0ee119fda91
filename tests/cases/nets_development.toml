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

# Nothing is routed below or above this net, so the extractor's "OVER 0" table
# gives it more coupling and less ground than a net in dense routing.
[[net]]
name = "m4_l130_open"
layer = "M4"
below = "none"
above = "none"
length_um = 130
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
