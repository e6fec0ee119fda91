# Short nets whose lines and branches hold every driver and receiver of the
# kit roles, each clock slew of the kit's index set in turn by the tests.

# Flip-flop drivers, both latches and a flip-flop receiver on a branch, and an
# aggressor that switches anywhere in its window.
[[net]]
name = "m4_l50_flops"
layer = "M4"
length_um = 50
clock_slew_ps = 20
victim = "victim"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"
window_ps = [-30, 20]

[[net.branch]]
name = "side"
line = "victim"
at_um = 20
length_um = 10
receiver = "SDFHx2_ASAP7_75t_R"

# A clock gate that switches, clocked late, and a quiet line that the reduced
# form holds through its holding resistance.
[[net]]
name = "m4_l50_gate"
layer = "M4"
length_um = 50
clock_slew_ps = 20
victim = "victim"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "SDFHx2_ASAP7_75t_R"
clock_offset_ps = 15

[[net.line]]
name = "victim"
driver = "DFFHQNx3_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

[[net.line]]
name = "quiet"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"
role = "quiet"

# A clock-gate victim, whose falling output is timed from its clock's fall.
[[net]]
name = "m4_l50_gate_victim"
layer = "M4"
length_um = 50
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "victim"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# Latches kept transparent through the measured edge.
[[net]]
name = "m4_l50_open_latch"
layer = "M4"
length_um = 50
clock_slew_ps = 20
victim = "victim"
latch = "transparent"

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DLLx1_ASAP7_75t_R"

[[net.line]]
name = "aggressor"
driver = "ICGx2_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
