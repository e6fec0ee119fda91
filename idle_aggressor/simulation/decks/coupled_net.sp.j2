* {{ title }}
.include {{ header }}
{% for path in cell_files %}
.include {{ path }}
{% endfor %}
* The operating point of some flip-flop decks fails at ngspice's first
* iteration limit and converges at 1000. Each gmin step keeps ngspice's own
* limit, because a raised one let gmin stepping take most of a run's CPU.
.option klu noinit itl1=1000 abstol={{ abstol }}

* SUPPLY
vsupply vdd 0 pwl({{ supply }})

* DRIVERS AND RECEIVERS
{% for line in lines %}
{% if line.holding %}
{{ line.holding }}
{% else %}
vclock_{{ line.name }} clock_{{ line.name }} 0 pwl({{ line.clock }})
vdata_{{ line.name }} data_{{ line.name }} 0 pwl({{ line.data }})
x_driver_{{ line.name }} {{ line.driver_nodes }} {{ line.driver }}
{% endif %}
{% for receiver in line.receivers %}
vlatch_{{ receiver.name }} latch_clock_{{ receiver.name }} 0 pwl({{ receiver.latch_clock }})
x_{{ receiver.kind }}_{{ receiver.name }} {{ receiver.nodes }} {{ receiver.cell }}
{% endfor %}
{% endfor %}

* WIRES
{% for name, a, b, ohms in circuit.resistors %}
{{ name }} {{ a }} {{ b }} {{ '%.6g' % ohms }}
{% endfor %}
{% for name, node, femtofarads in circuit.ground %}
{{ name }} {{ node }} 0 {{ '%.6g' % femtofarads }}f
{% endfor %}
{% for name, a, b, femtofarads in circuit.coupling %}
{{ name }} {{ a }} {{ b }} {{ '%.6g' % femtofarads }}f
{% endfor %}

* ANALYSIS
.nodeset{% for node, volts in nodesets %} v({{ node }})={{ '%.6g' % volts }}{% endfor %}

{% if storage %}
.ic{% for node, volts in storage %} v({{ node }})={{ '%.6g' % volts }}{% endfor %}

{% endif %}
.tran {{ step_ps }}p {{ stop_ps }}p 0 {{ max_step_ps }}p
{% for name, node, time_ps in levels %}
.meas tran {{ name }} find v({{ node }}) at={{ time_ps }}p
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waveforms.txt{% for vector in vectors %} {{ vector }}{% endfor %}

quit
.endc
.end
