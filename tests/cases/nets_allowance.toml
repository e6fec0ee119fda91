# Allowance nets. Each is the capture set's three-line net with one receiver on its victim, and its length is the longest that the search over length runs.

[[net]]
name = "m4_open_x3_dhl"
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

[[net]]
name = "m4_open_x3_dll"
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
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net]]
name = "m4_open_x3_sdf"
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
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
