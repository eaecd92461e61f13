{{ title }}
* {{ cell }} input pins, charge drawn from each pin source over its measured ramp
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
.options reltol=1e-4 abstol=1e-13

vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports|join(' ')|lower }} {{ cell }}
{% for output in outputs %}
cl_{{ output|lower }} {{ output|lower }} 0 {{ load }}p
{% endfor %}

.control
{% for run in runs %}
* run {{ run.index }}: {{ run.pin }} {{ run.edge }}, state {{ run.state }}
{% for pin, wave in run.waves.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ wave|join(' ') }} ]
{% endfor %}
tran {{ step }} {{ run.stop }} 0 {{ max_step }}
meas tran charge_{{ run.index }} integ i(v{{ run.pin|lower }}) from={{ run.start }} to={{ run.ramp_end }}
{% for output in outputs %}
meas tran before_{{ run.index }}_{{ output|lower }} find v({{ output|lower }}) at={{ run.start }}
meas tran after_{{ run.index }}_{{ output|lower }} find v({{ output|lower }}) at={{ run.end }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
