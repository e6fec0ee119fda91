include = "tests/cases/signoff/limits.toml"

[[spec]]
name = "pushout_error"
figure = "delay.pushout_error_ratio"
max = 1
