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

# Three lines: the quiet line beside the victim is reduced through its holding resistance.
[[net]]
name = "m4_l140_avq"
layer = "M4"
length_um = 140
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

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

# The quiet line sits between the aggressor and the victim, so it stays whole.
[[net]]
name = "m4_l120_aqv"
layer = "M4"
length_um = 120
clock_slew_ps = 20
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
name = "m4_l220_ava"
layer = "M4"
length_um = 220
clock_slew_ps = 20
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

# A switching victim between two quiet lines, both reduced.
[[net]]
name = "m4_l180_qvq"
layer = "M4"
length_um = 180
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "below"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "above"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

# A branch of the victim near its driver, two segments of 25 from the driver pin.
[[net]]
name = "m4_l150_vbd"
layer = "M4"
length_um = 150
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

[[net.branch]]
name = "side"
line = "victim"
at_um = 12
length_um = 30
receiver = "DHLx1_ASAP7_75t_R"

# A branch of the victim near its receiver, two segments of 25 before the receiver pin.
[[net]]
name = "m4_l210_vbr"
layer = "M4"
length_um = 210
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

[[net.branch]]
name = "side"
line = "victim"
at_um = 193.2
length_um = 40
receiver = "DHLx1_ASAP7_75t_R"

# A branch of the aggressor at the middle of the net.
[[net]]
name = "m4_l80_ab"
layer = "M4"
length_um = 80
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

[[net.branch]]
name = "side"
line = "aggressor"
at_um = 38.4
length_um = 50
receiver = "DHLx1_ASAP7_75t_R"

# A DFFHQNx3 victim beside a clock gate that switches, received by a DLLx1 and an SDFHx2.
[[net]]
name = "m4_l125_icg"
layer = "M4"
length_um = 125
clock_slew_ps = 20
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
name = "m4_l185_sdf"
layer = "M4"
length_um = 185
clock_slew_ps = 20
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
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"
role = "quiet"

# A clock gate as the victim. Its output can stay high only while its clock is high, so the net has delay scenarios only, and the falling victim is timed from its clock's falling edge.
[[net]]
name = "m4_l95_gv"
layer = "M4"
length_um = 95
clock_slew_ps = 20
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
name = "m4_l115_dw"
layer = "M4"
length_um = 115
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-30, 20]

# A held victim between a rising and a falling aggressor in overlapping windows.
[[net]]
name = "m4_l120_pair"
layer = "M4"
length_um = 120
clock_slew_ps = 20
victim = "victim"
scenarios = ["glitch"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-30, 30]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-30, 30]
opposed = true

# Aggressors in both directions around a switching victim, so each delay scenario reports both crossings at their own worst alignments.
[[net]]
name = "m4_l75_mix"
layer = "M4"
length_um = 75
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "first"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
window_ps = [-10, 10]

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "second"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"
opposed = true

# The last clock slew of the kit Liberty's index, whose 400 ps ramp outlasts the first clock pulse's half period.
[[net]]
name = "m4_l60_slow"
layer = "M4"
length_um = 60
clock_slew_ps = 320
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# The longest development net: a DFFHQNx3 victim between a reduced quiet line
# and an aggressor on M6, with a branch leaving two segments before the
# receiver. Its 2 ps steps run some 1850 times without a break before the stop.
[[net]]
name = "m6_l600_vbr"
layer = "M6"
length_um = 600
clock_slew_ps = 100
victim = "victim"

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
role = "quiet"

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.branch]]
name = "side"
line = "victim"
at_um = 552
length_um = 30
receiver = "DHLx1_ASAP7_75t_R"
