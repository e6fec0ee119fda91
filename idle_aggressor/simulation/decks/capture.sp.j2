* {{ title }}
.include {{ header }}
{% for path in cell_files %}
.include {{ path }}
{% endfor %}
.option klu noinit abstol={{ abstol }}

* SUPPLY
vsupply vdd 0 pwl({{ supply }})

* RECEIVER
* The D pin is driven by an ideal source holding its level, with one
* triangular glitch of {{ height_mv }} mV and {{ width_ps }} ps at half height.
vclock clock 0 pwl({{ clock }})
vpin pin 0 pwl({{ pin }})
x_receiver {{ nodes }} {{ cell }}

* ANALYSIS
.tran {{ max_step_ps }}p {{ stop_ps }}p 0 {{ max_step_ps }}p
.meas tran level_before find v(out) at={{ before_ps }}p
.meas tran level_end find v(out) at={{ end_ps }}p
.control
run
quit
.endc
.end
