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

# A short net with a quiet neighbour, which the reduction replaces.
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

# A branch of the victim near its receiver, two segments of 25 before the receiver pin.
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

# A DFFHQNx3 victim beside a clock gate that switches, received by a DLLx1 and an SDFHx2.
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

# A held victim between a rising and a falling aggressor in overlapping windows.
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

# The shortest net, on M2.
[[net]]
name = "m2_l50"
layer = "M2"
length_um = 50
clock_slew_ps = 10
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Close to the longest M2 line that DFFHQNx1 drives within its max_capacitance.
[[net]]
name = "m2_l240"
layer = "M2"
length_um = 240
clock_slew_ps = 80
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Close to the longest M2 line that DFFHQNx3 and ICGx2 drive within their max_capacitance.
[[net]]
name = "m2_l480_x3"
layer = "M2"
length_um = 480
clock_slew_ps = 160
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

# Two aggressors of unequal strength switch the same way on either side of a held victim.
[[net]]
name = "m2_l70_ava"
layer = "M2"
length_um = 70
clock_slew_ps = 160
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# A short three-line net whose quiet line the reduction replaces.
[[net]]
name = "m3_l65_avq"
layer = "M3"
length_um = 65
clock_slew_ps = 10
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
receiver = "SDFHx2_ASAP7_75t_R"
role = "quiet"

# A branch of the victim near its driver, two segments of 25 from the driver pin, received by a DLLx1.
[[net]]
name = "m3_l195_vbd"
layer = "M3"
length_um = 195
clock_slew_ps = 80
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
at_um = 15.6
length_um = 30
receiver = "DLLx1_ASAP7_75t_R"

# A clock gate whose output may switch anywhere in its window beside a DFFHQNx3 victim, so each delay scenario is aligned.
[[net]]
name = "m3_l290_dw"
layer = "M3"
length_um = 290
clock_slew_ps = 10
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-15, 15]

# A branch of a DFFHQNx3 aggressor, twelve segments of 25 from its driver, received by an SDFHx2.
[[net]]
name = "m5_l70_ab"
layer = "M5"
length_um = 70
clock_slew_ps = 160
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.branch]]
name = "side"
line = "aggressor"
at_um = 33.6
length_um = 40
receiver = "SDFHx2_ASAP7_75t_R"

# A long clock-gate victim, timed as the other clock-gate nets are.
[[net]]
name = "m5_l340_gv"
layer = "M5"
length_um = 340
clock_slew_ps = 10
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "victim"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

# A switching DFFHQNx3 victim between two quiet lines, both reduced.
[[net]]
name = "m5_l260_qvq"
layer = "M5"
length_um = 260
clock_slew_ps = 80
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "below"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "above"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"
role = "quiet"

# Close to the longest M6 line that DFFHQNx1 drives within its max_capacitance. The report gives its peak glitch under both readings of the M6 rule table.
[[net]]
name = "m6_l225"
layer = "M6"
length_um = 225
clock_slew_ps = 80
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Three short lines with a clock-gate aggressor, the quiet line reduced.
[[net]]
name = "m6_l55_sdf"
layer = "M6"
length_um = 55
clock_slew_ps = 160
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

# Nothing is routed below or above this M6 net.
[[net]]
name = "m6_l235_open"
layer = "M6"
below = "none"
above = "none"
length_um = 235
clock_slew_ps = 10
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Close to the longest M7 line that DFFHQNx1 drives within its max_capacitance.
[[net]]
name = "m7_l215"
layer = "M7"
length_um = 215
clock_slew_ps = 10
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

# Close to the longest M7 line that DFFHQNx3 drives within its max_capacitance, with M6 below and nothing routed above.
[[net]]
name = "m7_l430_x3"
layer = "M7"
above = "none"
length_um = 430
clock_slew_ps = 80
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# A held victim between a rising and a falling aggressor of unequal strength in overlapping windows.
[[net]]
name = "m7_l65_pair"
layer = "M7"
length_um = 65
clock_slew_ps = 160
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-20, 10]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-10, 20]
opposed = true
