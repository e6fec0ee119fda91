# Capture nets. Two DFFHQNx3 aggressors switch the same way around a held DFFHQNx1 victim, with nothing routed below or above.

# Its predicted glitches lie well above the threshold of its receiver.
[[net]]
name = "m4_l300_open_x3"
layer = "M4"
below = "none"
above = "none"
length_um = 300
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Its predicted rising glitch lies within the verdict's band about the threshold, so a direct run settles it.
[[net]]
name = "m4_l150_open_x3"
layer = "M4"
below = "none"
above = "none"
length_um = 150
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Its falling glitch lies just past the band of the glitch bound and one step.
[[net]]
name = "m4_l97_open_x3_sdf"
layer = "M4"
below = "none"
above = "none"
length_um = 97
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Its rising glitch lies just past the band of the glitch bound and one step, and the flip-flop stores it.
[[net]]
name = "m4_l159p4_open_x3_sdf"
layer = "M4"
below = "none"
above = "none"
length_um = 159.4
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
