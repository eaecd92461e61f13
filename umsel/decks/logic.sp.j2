{{ title }}
* {{ cell }} logic at DC, {{ states|length }} states
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
.options reltol=1e-4 abstol=1e-13

vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
{% for pin in inputs %}
{% if storing %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% else %}
v{{ pin|lower }} {{ pin|lower }} 0 0
{% endif %}
{% endfor %}
xdut {{ ports|join(' ')|lower }} {{ cell }}

.control
{% for state in states %}
* state {{ state.index }}: {{ state.label }}
{% if storing %}
{% for pin, wave in state.waves.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ wave|join(' ') }} ]
{% endfor %}
tran 1e-12 {{ state.stop }} 0 {{ max_step }}
{% for output in outputs %}
meas tran held_{{ state.index }}_{{ output|lower }} find v({{ output|lower }}) at={{ state.held }}
meas tran out_{{ state.index }}_{{ output|lower }} find v({{ output|lower }}) at={{ state.read }}
{% endfor %}
{% else %}
{% for pin, level in state.levels.items() %}
alter @v{{ pin|lower }}[dc] = {{ level * corner.vdd }}
{% endfor %}
op
{% for output in outputs %}
let out_{{ state.index }}_{{ output|lower }} = v({{ output|lower }})
print out_{{ state.index }}_{{ output|lower }}
{% endfor %}
{% endif %}
destroy all
{% endfor %}
.endc
.end
