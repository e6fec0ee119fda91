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
{% if model %}
* The model's ramp stands behind its resistance, and the clock is only the
* reference of its delay.
vsource source 0 pwl({{ model.source }})
rdriver source out {{ model.resistance }}
{% else %}
vdata data 0 pwl({{ data }})
x_driver {{ nodes }} {{ cell }}
{% endif %}

* LOAD
cload out 0 {{ load_ff }}f

* ANALYSIS
.nodeset v(out)={{ start_volts }}
.tran {{ max_step_ps }}p {{ stop_ps }}p 0 {{ max_step_ps }}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waveforms.txt v(clock) v(out)
quit
.endc
.end
