* a waveform file holding v(out) only
vsupply supply 0 pwl(0 0 1p 0.7)
rseries supply out 1k
cload out 0 1f
.tran 0.1p 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waveforms.txt v(out)
quit
.endc
.end
