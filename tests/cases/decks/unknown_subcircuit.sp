* a call to a subcircuit that no file defines
vsupply supply 0 0.7
x_missing supply out nokit
rload out 0 1k
.tran 1p 10p
.end
