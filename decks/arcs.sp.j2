* vaspread {{ cell }} {{ purpose }}{% if seed is not none %} seed {{ seed }}{% endif %}

.lib cornerMOSlv.lib {{ model }}
.temp {{ temperature }}
.option noinit
{% for option in options %}
.option {{ option }}
{% endfor %}
{% for probe in probes %}
.csparam {{ probe.vector }} = {{ "{" ~ probe.parameter ~ "}" }}
{% endfor %}

* CELL
{{ netlist }}
* BENCH
vvdd vdd 0 {{ vdd }}
vvss vss 0 0
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pulse(0 0 0 1n 1n 1n 1)
{% endfor %}
xdut {{ ports|join(' ') }} {{ cell }}
{% for output in outputs %}
cload_{{ output|lower }} {{ output|lower }} 0 1f
{% endfor %}

.control
set num_threads=1
{% if seed is not none %}
setseed {{ seed }}
reset
{% endif %}
{% for alteration in alterations %}
alterparam {{ alteration.name }} = {{ alteration.value }}
{% endfor %}
{% if alterations %}
reset
{% endif %}
{% include "draw.sp.j2" %}
{% for point in points %}

* {{ point.tag }}
{% for output, load in point.loads.items() %}
alter cload_{{ output|lower }} {{ load }}
{% endfor %}
{% for transient in point.transients %}
{% for pin, wave in transient.sources.items() %}
alter @v{{ pin|lower }}[pulse] = [ {{ wave|join(' ') }} ]
{% endfor %}
tran {{ transient.step }} {{ transient.stop }} 0 {{ transient.step }}
echo "@@ BEGIN {{ transient.tag }} {{ transient.measures|map(attribute='name')|join(' ') }}"
{% for measure in transient.measures %}
meas tran {{ measure.name }} {{ measure.text }}
{% endfor %}
echo "@@ END {{ transient.tag }}"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
