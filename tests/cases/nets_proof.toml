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

# The longest net. Its aggressor has a window, so the run cost of the alignment is measured on it.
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
window_ps = [-20, 20]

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

# A switching victim with a quiet neighbour, which the reduction replaces.
[[net]]
name = "m4_l190_avq"
layer = "M4"
length_um = 190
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

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

# The quiet line sits between the aggressor and the victim, so it stays whole.
[[net]]
name = "m4_l170_aqv"
layer = "M4"
length_um = 170
clock_slew_ps = 40
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Two aggressors switch the same way on either side of a held victim.
[[net]]
name = "m4_l230_ava"
layer = "M4"
length_um = 230
clock_slew_ps = 40
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# The shortest net with a quiet neighbour, which the benches run in CI.
[[net]]
name = "m4_l110_avq"
layer = "M4"
length_um = 110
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

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

# A branch of the victim near its driver, two segments of 25 from the driver pin.
[[net]]
name = "m4_l175_vbd"
layer = "M4"
length_um = 175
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

[[net.branch]]
name = "side"
line = "victim"
at_um = 14
length_um = 35
receiver = "DHLx1_ASAP7_75t_R"

# A branch of the victim near its receiver, two segments of 25 before the receiver pin. The branch bench runs it in CI.
[[net]]
name = "m4_l135_vbr"
layer = "M4"
length_um = 135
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

[[net.branch]]
name = "side"
line = "victim"
at_um = 124.2
length_um = 45
receiver = "DHLx1_ASAP7_75t_R"

# A branch of the aggressor at the middle of the net.
[[net]]
name = "m4_l90_ab"
layer = "M4"
length_um = 90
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

[[net.branch]]
name = "side"
line = "aggressor"
at_um = 43.2
length_um = 30
receiver = "DHLx1_ASAP7_75t_R"

# A DFFHQNx3 victim beside a clock gate that switches, received by a DLLx1 and an SDFHx2. The glitch and delay benches run it in CI.
[[net]]
name = "m4_l145_icg"
layer = "M4"
length_um = 145
clock_slew_ps = 40
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

# Three lines with the new cells, the quiet line reduced.
[[net]]
name = "m4_l205_sdf"
layer = "M4"
length_um = 205
clock_slew_ps = 40
victim = "victim"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"
role = "quiet"

# A clock gate as the victim. Its output can stay high only while its clock is high, so the net has delay scenarios only, and the falling victim is timed from its clock's falling edge.
[[net]]
name = "m4_l105_gv"
layer = "M4"
length_um = 105
clock_slew_ps = 40
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "victim"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# An aggressor that may switch anywhere in its window, so each delay scenario is aligned.
[[net]]
name = "m4_l165_dw"
layer = "M4"
length_um = 165
clock_slew_ps = 40
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"
window_ps = [-20, 20]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# A held victim between a rising and a falling aggressor in overlapping windows. The pair bench runs it in CI.
[[net]]
name = "m4_l85_pair"
layer = "M4"
length_um = 85
clock_slew_ps = 40
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-25, 15]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-10, 30]
opposed = true
