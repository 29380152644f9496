{% block title %}{{ cell }} transient at {{ corner }}{% endblock %}
.include {{ models }}
.include {{ netlist }}
.temp {{ temp }}
.options klu method=gear{{ options }}

* supplies
vdd VDD 0 {{ vdd }}
vss VSS 0 0

* stimulus
{% for pin in inputs %}v{{ pin | lower }} {{ pin }} 0 pwl({{ pwl[pin] }})
{% endfor %}
* cell and load
xdut {{ ports | join(" ") }} {{ cell }}
{% for pin in outputs %}cl{{ pin | lower }} {{ pin }} 0 {{ load }}f
{% endfor %}
{% if stored %}
* stored state
{% for node, volts in stored %}.ic v({{ node }})={{ volts }}
{% endfor %}
{% endif %}
{% if nodeset %}
* operating point kept for the time-zero levels
{% for node, volts in nodeset %}.nodeset v({{ node }})={{ volts }}
{% endfor %}
{% endif %}
{% if saves %}
.save {{ saves | join(" ") }}
{% endif %}
.tran 1p {{ stop }}p 0 {{ tmax }}p
.end
