# Cases from the second review of the plan, shown by simulation.
# The aggressor is clocked 150 ps after the victim, so its falling edge reaches
# the victim's D pin while the rising victim passes 50% of VDD.

[[net]]
name = "m4_l250_late_aggressor"
layer = "M4"
length_um = 250
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
clock_offset_ps = 150

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"

# The same net with nothing routed below or above it. The extractor's "OVER 0"
# table gives it a larger coupling share than the dense net above.
[[net]]
name = "m4_l250_late_aggressor_open"
layer = "M4"
below = "none"
above = "none"
length_um = 250
clock_slew_ps = 20
victim = "victim"
scenarios = ["delay"]

[[net.line]]
name = "aggressor"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
clock_offset_ps = 150

[[net.line]]
name = "victim"
driver = "DFFHQNx1_ASAP7_75t_R"
receiver = "DHLx1_ASAP7_75t_R"
