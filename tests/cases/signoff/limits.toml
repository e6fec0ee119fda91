kind = "models"
kit = "asap7"

[[spec]]
name = "glitch_error"
figure = "glitch.glitch_error_pct_vdd"
max = 3
