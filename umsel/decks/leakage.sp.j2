{{ title }}
* {{ cell }} leakage, {{ states|length }} states, each an instance with its own sources:
* a preset transient, then the operating point with the preset's end voltages as nodesets
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
.options reltol={{ preset_reltol }} abstol={{ preset_abstol }}

{% for state in states %}
* state {{ state.index }}: {{ state.when }}
vvdd_{{ state.index }} vdd_{{ state.index }} 0 {{ corner.vdd }}
vvss_{{ state.index }} vss_{{ state.index }} 0 0
{% for node, source in state.sources.items() %}
v{{ node }} {{ node }} 0 {{ source }}
{% endfor %}
xs{{ state.index }} {{ state.ports|join(' ') }} {{ cell }}
.param{% for name, node, parameter in state.ends %} {{ parameter }}={{ start }}{% endfor %}

.nodeset{% for name, node, parameter in state.ends %} v({{ node }})={{ '{' }}{{ parameter }}{{ '}' }}{% endfor %}


{% endfor %}
.control
* the transient keeps only the undriven nodes, and the op only what its figures read
{% for state in states %}
save{% for name, node, parameter in state.ends %} v({{ node }}){% endfor %}

{% endfor %}
tran 1e-12 {{ stop }} 0 {{ max_step }}
let last = length(time) - 1
{% for state in states %}
{% for name, node, parameter in state.ends %}
let {{ name }} = v({{ node }})[last]
alterparam {{ parameter }} = $&{{ name }}
{% endfor %}
print{% for name, node, parameter in state.ends %} {{ name }}{% endfor %}

{% endfor %}
* the transient's vectors are read
destroy all
* reset builds the circuit again with the new nodesets; option and source alters before it are lost
reset
{% for state in states %}
save {{ state.saved|join(' ') }}
{% endfor %}
{% for state in states %}
{% for node, level in state.levels.items() %}
alter v{{ node }} pwl = [ 0 {{ level }} ]
{% endfor %}
{% endfor %}
option gmin={{ gmin }} reltol={{ reltol }} abstol={{ abstol }}
op
{% for state in states %}
{% for name, expression in state.measured %}
let {{ name }} = {{ expression }}
{% endfor %}
print{% for name, expression in state.measured %} {{ name }}{% endfor %}

{% endfor %}
.endc
.end
