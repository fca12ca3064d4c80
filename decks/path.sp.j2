* path gate {{ start }} to {{ end }} seed {{ seed }}
.lib cornerMOSlv.lib mos_tt_mismatch
.temp {{ temperature }}
.option noinit

* CELLS
{{ cells }}
* STIMULUS
vin {{ start }} 0 pwl(
{%- for time, volts in pwl %}
+ {{ "%.6e" | format(time) }} {{ "%.6g" | format(volts) }}
{%- endfor %}
+ )

* PATH
{{ path }}
* LOAD
cload {{ end }} 0 {{ "%.6e" | format(load) }}

.control
set num_threads=1
setseed {{ seed }}
* reset parses the netlist again, so that agauss draws from this seed
reset
tran {{ "%.3e" | format(step) }} {{ "%.6e" | format(stop) }} 0 {{ "%.3e" | format(step) }}
echo "@@ BEGIN path {{ measures | map(attribute='name') | join(' ') }}"
{%- for measure in measures %}
meas tran {{ measure.name }} trig v({{ start }}) val={{ "%.6g" | format(measure.trig_volts) }} td={{ "%.6e" | format(measure.after) }} {{ measure.trig_edge }}=1 targ v({{ end }}) val={{ "%.6g" | format(measure.targ_volts) }} td={{ "%.6e" | format(measure.after) }} {{ measure.targ_edge }}=1
{%- endfor %}
echo "@@ END path"
.endc
.end
