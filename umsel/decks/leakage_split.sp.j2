{{ title }}
* {{ cell }} {{ when }}: the cell as characterised, and beside it the cell with {{ shunt }} S
* across drain-bulk, source-bulk and drain-source of every MOS finger
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
.options reltol={{ preset_reltol }} abstol={{ preset_abstol }}

{{ shunted }}
{% for instance in instances %}
* instance {{ instance.index }}: {{ instance.subckt }}
vvdd_{{ instance.index }} vdd_{{ instance.index }} 0 {{ corner.vdd }}
vvss_{{ instance.index }} vss_{{ instance.index }} 0 0
{% for node, source in instance.sources.items() %}
v{{ node }} {{ node }} 0 {{ source }}
{% endfor %}
xs{{ instance.index }} {{ instance.ports|join(' ') }} {{ instance.subckt }}
.param{% for name, node, parameter in instance.ends %} {{ parameter }}={{ start }}{% endfor %}

.nodeset{% for name, node, parameter in instance.ends %} v({{ node }})={{ '{' }}{{ parameter }}{{ '}' }}{% endfor %}


{% endfor %}
.control
{% for instance in instances %}
save{% for name, node, parameter in instance.ends %} v({{ node }}){% endfor %}

{% endfor %}
tran 1e-12 {{ stop }} 0 {{ max_step }}
let last = length(time) - 1
{% for instance in instances %}
{% for name, node, parameter in instance.ends %}
let {{ name }} = v({{ node }})[last]
alterparam {{ parameter }} = $&{{ name }}
{% endfor %}
print{% for name, node, parameter in instance.ends %} {{ name }}{% endfor %}

{% endfor %}
destroy all
* options and source levels set before reset are lost, so they follow it
reset
{% for instance in instances %}
save {{ instance.saved|join(' ') }}
{% endfor %}
{% for instance in instances %}
{% for node, level in instance.levels.items() %}
alter v{{ node }} pwl = [ 0 {{ level }} ]
{% endfor %}
{% endfor %}
option gmin={{ gmin }} reltol={{ reltol }} abstol={{ abstol }}
op
{% for instance in instances %}
{% for name, expression in instance.measured %}
let {{ name }} = {{ expression }}
{% endfor %}
print{% for name, expression in instance.measured %} {{ name }}{% endfor %}

{% endfor %}
.endc
.end
