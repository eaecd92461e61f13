{{ title }}
* {{ cell }} leakage, {{ states|length }} states, each an instance with its own sources
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
{% if phase == "preset" %}
.options reltol=1e-4 abstol=1e-13
{% else %}
.options gmin={{ gmin }} reltol={{ reltol }} abstol={{ abstol }}
{% endif %}

{% for state in states %}
* state {{ state.index }}: {{ state.when }}
vvdd_{{ state.index }} vdd_{{ state.index }} 0 {{ corner.vdd }}
vvss_{{ state.index }} vss_{{ state.index }} 0 0
{% for node, source in state.sources.items() %}
v{{ node }} {{ node }} 0 {{ source }}
{% endfor %}
xs{{ state.index }} {{ state.ports|join(' ') }} {{ cell }}
{% if phase == "op" %}
.nodeset{% for node, level in state.nodeset %} v({{ node }})={{ level }}{% endfor %}

{% endif %}

{% endfor %}
.control
{% if phase == "preset" %}
tran 1e-12 {{ stop }} 0 {{ max_step }}
let last = length(time) - 1
{% for state in states %}
{% for name, node in state.ends %}
let {{ name }} = v({{ node }})[last]
print {{ name }}
{% endfor %}
{% endfor %}
{% else %}
op
{% for state in states %}
{% for name, expression in state.measured %}
let {{ name }} = {{ expression }}
print {{ name }}
{% endfor %}
{% endfor %}
{% endif %}
.endc
.end
