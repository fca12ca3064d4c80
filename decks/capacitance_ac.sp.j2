* vaspread {{ cell }} small-signal capacitance of {{ pin }} when {{ when }}

.lib cornerMOSlv.lib {{ model }}
.temp {{ temperature }}
.option noinit

* CELL
{{ netlist }}
* BENCH
vvdd vdd 0 {{ vdd }}
vvss vss 0 0
{% for input, level in levels.items() %}
v{{ input|lower }} {{ input|lower }} 0 dc {{ level }}{% if input == pin %} ac 1{% endif %}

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
alter @v{{ pin|lower }}[dc] = {{ point.bias }}
ac lin 1 {{ frequency }} {{ frequency }}
echo "@@ BEGIN {{ point.tag }} current"
let current = imag(i(v{{ pin|lower }}))
print current
echo "@@ END {{ point.tag }}"
destroy all
{% endfor %}
.endc
.end
