* vaspread {{ cell }} input capacitance of {{ pin }}

.lib cornerMOSlv.lib {{ model }}
.temp {{ temperature }}
.option noinit

* CELL
{{ netlist }}
* BENCH
vvdd vdd 0 {{ vdd }}
vvss vss 0 0
{% for input in inputs %}
v{{ input|lower }} {{ input|lower }} 0 pulse(0 0 0 1n 1n 1n 1)
{% endfor %}
xdut {{ ports|join(' ') }} {{ cell }}
{% for output in outputs %}
cload_{{ output|lower }} {{ output|lower }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
* Every point drops its plots, so that a failed analysis leaves nothing of the last one to measure.
{% for point in points %}

* {{ point.tag }}
{% for input, wave in point.sources.items() %}
alter @v{{ input|lower }}[pulse] = [ {{ wave|join(' ') }} ]
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ step }}
let pin_charge = integ(i(v{{ pin|lower }}))
echo "@@ BEGIN {{ point.tag }} {{ measures|map(attribute='name')|join(' ') }}"
{% for measure in measures %}
meas tran {{ measure.name }} {{ measure.text }}
{% endfor %}
echo "@@ END {{ point.tag }}"
destroy all
{% endfor %}
.endc
.end
