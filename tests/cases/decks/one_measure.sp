* one measurement and no waveform file
vsupply supply 0 pwl(0 0 1p 0.7)
rseries supply out 1k
cload out 0 1f
.tran 0.1p 10p
.meas tran final_out find v(out) at=10p
.control
run
quit
.endc
.end
