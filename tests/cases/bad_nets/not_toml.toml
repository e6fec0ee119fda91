# a net set that is not TOML
net garbled on M4, 120 um, victim first
