* {{ title }}
.include {{ header }}
{% for path in cell_files %}
.include {{ path }}
{% endfor %}
* The current tolerance of the net decks, and ngspice's own iteration limits,
* since a driver alone needs no raised one.
.option klu noinit abstol={{ abstol }}

* SUPPLY
vsupply vdd 0 pwl({{ supply }})

* DRIVER
vclock clock 0 pwl({{ clock }})
vdata data 0 pwl({{ data }})
x_driver {{ nodes }} {{ cell }}

* LOAD
cload out 0 {{ load_ff }}f

* ANALYSIS
.nodeset v(out)={{ start_volts }}
.tran {{ max_step_ps }}p {{ stop_ps }}p 0 {{ max_step_ps }}p

* MEASUREMENTS
* Each one looks only after the measured clock edge starts, and the output's
* first and last 50% crossings there must be the same one.
.meas tran level_before find v(out) at={{ from_ps }}p
.meas tran level_after find v(out) at={{ until_ps }}p
.meas tran delay trig v(clock) val={{ half }} td={{ from_ps }}p {{ clock_sense }}=1 targ v(out) val={{ half }} td={{ from_ps }}p {{ sense }}=1
.meas tran transition trig v(out) val={{ trig }} td={{ from_ps }}p {{ sense }}=1 targ v(out) val={{ targ }} td={{ from_ps }}p {{ sense }}=1
.meas tran crossing_first when v(out)={{ half }} td={{ from_ps }}p cross=1
.meas tran crossing_last when v(out)={{ half }} td={{ from_ps }}p cross=last
.control
run
quit
.endc
.end
