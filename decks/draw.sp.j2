{% if devices %}
echo "@@ PARAMETERS"
{% for device in devices %}
print {% for parameter in parameters %}@{{ device }}[{{ parameter }}] {% endfor %}

{% endfor %}
echo "@@ END PARAMETERS"
{% endif %}
{% if probes %}
* Fifteen digits show a draw as small as the kit's 1e-9 relative sigmas; measurements keep their own format.
set numdgt=15
echo "@@ BEGIN globals {{ probes|map(attribute='vector')|join(' ') }}"
print {% for probe in probes %}{{ probe.vector }} {% endfor %}

echo "@@ END globals"
set numdgt=6
{% endif %}
