# Proof nets. Nothing is chosen or calibrated on them, and their lengths and clock slews are disjoint from the development set's.

[[net]]
name = "m4_l160"
layer = "M4"
length_um = 160
clock_slew_ps = 40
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
name = "m4_l400"
layer = "M4"
length_um = 400
clock_slew_ps = 40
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
name = "m4_l200_open"
layer = "M4"
below = "none"
above = "none"
length_um = 200
clock_slew_ps = 40
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
