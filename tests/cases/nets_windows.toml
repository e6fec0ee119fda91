# A victim beside an aggressor that switches anywhere from 30 ps before the
# victim's clock edge to 10 ps after it.
[[net]]
name = "m4_l140_window"
layer = "M4"
length_um = 140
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
window_ps = [-30, 10]
