{{ title }}
* {{ cell }} {{ related }} to {{ output }}, side state {{ side_label }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temperature }}
.options reltol={{ reltol }} abstol=1e-13

vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports|join(' ')|lower }} {{ cell }}
cload {{ output|lower }} 0 1e-15

.control
{% for point in points %}
* point {{ loop.index0 }}: slew {{ point.slew }} ns, load {{ point.load }} pF
{% for pin, wave in point.waves.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ wave|join(' ') }} ]
{% endfor %}
alter cload = {{ point.load }}e-12
echo "stop time {{ point.stop }}"
tran 1e-12 {{ point.stop }} 0 {{ point.max_step }}
{% for edge in point.edges %}
meas tran cell_{{ edge.sense }}_{{ point.index }} trig at={{ edge.t50 }} targ v({{ output|lower }}) val={{ half }} {{ edge.sense }}=1 td={{ edge.start }}
meas tran {{ edge.sense }}_transition_{{ point.index }} trig v({{ output|lower }}) val={{ edge.first }} {{ edge.sense }}=1 td={{ edge.start }} targ v({{ output|lower }}) val={{ edge.second }} {{ edge.sense }}=1 td={{ edge.start }}
meas tran settle_{{ edge.sense }}_{{ point.index }} find v({{ output|lower }}) at={{ edge.settled }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
