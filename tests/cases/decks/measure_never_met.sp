* a measurement whose crossing never happens
vsupply supply 0 0.7
rseries supply out 1k
cload out 0 1f
.tran 0.1p 10p
.meas tran never_crossed when v(out)=2
.control
run
quit
.endc
.end
