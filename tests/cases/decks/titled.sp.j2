* a titled deck
vsupply supply 0 {{ volts }}
rload supply 0 1k
.op
.end
