* vaspread {{ cell }} sensitivity of {{ device }}

.lib cornerMOSlv.lib {{ model }}
.temp {{ temperature }}
.option noinit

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
echo "@@ PARAMETERS"
print {% for parameter in parameters %}@{{ device }}[{{ parameter }}] {% endfor %}

echo "@@ END PARAMETERS"
{% for output, load in loads.items() %}
alter cload_{{ output|lower }} {{ load }}
{% endfor %}
{% for run in runs %}

* {{ run.tag }}
{% if run.parameter %}
alter @{{ device }}[{{ run.parameter }}] = {{ run.value }}
{% endif %}
{% for transient in transients %}
{% for pin, wave in transient.sources.items() %}
alter @v{{ pin|lower }}[pulse] = [ {{ wave|join(' ') }} ]
{% endfor %}
tran {{ transient.step }} {{ transient.stop }} 0 {{ transient.step }}
echo "@@ BEGIN {{ run.tag }}/{{ transient.edge }} {{ transient.measures|map(attribute='name')|join(' ') }}{% if run.parameter %} applied{% endif %}"
{% for measure in transient.measures %}
meas tran {{ measure.name }} {{ measure.text }}
{% endfor %}
{% if run.parameter %}
let applied = @{{ device }}[{{ run.parameter }}]
print applied
{% endif %}
echo "@@ END {{ run.tag }}/{{ transient.edge }}"
destroy all
{% endfor %}
{% if run.parameter %}
alter @{{ device }}[{{ run.parameter }}] = {{ run.nominal }}
{% endif %}
{% endfor %}
.endc
.end
