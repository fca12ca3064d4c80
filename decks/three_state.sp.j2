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
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports|join(' ') }} {{ cell }}
* The output port reaches the load through a probe source. A disable run holds the load node with the
* source at a level short of the driven rail and times the driver's current; every other run keeps it
* at 0 V in series with the load and the pull.
vprobe_{{ output|lower }} {{ output|lower }} {{ output|lower }}_load dc 0
cload_{{ output|lower }} {{ output|lower }}_load 0 1f
* The pull holds a disabled output at a rail for the operating point and lets go before the edge.
vpull_g pull_g 0 pwl(0 0 1 0)
vpull_rail pull_rail 0 dc 0
bpull {{ output|lower }}_load 0 i=v(pull_g)*(v({{ output|lower }}_load)-v(pull_rail))
vhold hold 0 dc 0
rhold hold {{ output|lower }}_load 1e12

.control
set num_threads=1
{% if seed is not none %}
setseed {{ seed }}
reset
{% endif %}
{% include "draw.sp.j2" %}
{% for point in points %}

* {{ point.tag }}
alter cload_{{ output|lower }} {{ point.load }}
alter vpull_rail dc = {{ point.pull_rail }}
alter @vpull_g[pwl] = [ {{ point.pull|join(' ') }} ]
alter rhold {{ point.hold_resistance }}
alter vhold dc = {{ point.hold }}
{% for pin, wave in point.sources.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ wave|join(' ') }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
echo "@@ BEGIN {{ point.tag }} {{ point.measures|map(attribute='name')|join(' ') }}"
{% for measure in point.measures %}
{% if measure.let is defined %}
let {{ measure.let }}
{% endif %}
meas tran {{ measure.name }} {{ measure.text }}
{% endfor %}
echo "@@ END {{ point.tag }}"
destroy all
{% endfor %}
.endc
.end
