* lumped victim node held through one resistor, coupled to an ideal aggressor: {{ case }}
vdrive drive 0 pwl({{ drive }})
vaggressor aggressor 0 pwl({{ aggressor }})
rhold drive victim {{ hold_ohms }}
cground victim 0 {{ ground_ff }}f
ccouple victim aggressor {{ coupling_ff }}f

.tran 0.1p {{ stop_ps }}p 0 0.1p
.meas tran peak_victim max v(victim)
.control
set wr_singlescale
set wr_vecnames
run
wrdata waveforms.txt v(victim) v(drive) v(aggressor)
quit
.endc
.end
