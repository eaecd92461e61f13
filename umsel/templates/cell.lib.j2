  cell ({{ cell.name }}) {
    area : {{ cell.area }};
{% if cell.footprint %}
    cell_footprint : "{{ cell.footprint }}";
{% endif %}
{% if cell.dont_touch %}
    dont_touch : true;
{% endif %}
{% if cell.dont_use %}
    dont_use : true;
{% endif %}
{% if cell.clock_gating %}
    clock_gating_integrated_cell : "{{ cell.clock_gating }}";
{% endif %}
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
{% if cell.leakage %}
    cell_leakage_power : {{ cell.leakage.total }};
{% for state in cell.leakage.states %}
    leakage_power () {
      when : "{{ state.when }}";
      value : {{ state.value }};
    }
{% endfor %}
{% endif %}
{% for pin in cell.pins %}
    pin ({{ pin.name }}) {
      direction : {{ pin.direction }};
{% if pin.clock %}
      clock : true;
{% endif %}
{% if pin.clock_gate %}
      clock_gate_{{ pin.clock_gate }}_pin : true;
{% endif %}
{% if pin.function is not none %}
      function : "{{ pin.function }}";
{% endif %}
{% if pin.nextstate_type %}
      nextstate_type : {{ pin.nextstate_type }};
{% endif %}
{% for key, value in pin.capacitances + pin.limits %}
      {{ key }} : {{ value }};
{% endfor %}
      related_power_pin : VDD;
      related_ground_pin : VSS;
{% for arc in pin.timing %}
      timing () {
        related_pin : "{{ arc.related_pin }}";
        timing_type : {{ arc.timing_type }};
{% if arc.timing_sense %}
        timing_sense : {{ arc.timing_sense }};
{% endif %}
{% if arc.when %}
        when : "{{ arc.when }}";
{% endif %}
{% if arc.sdf_cond %}
        sdf_cond : "{{ arc.sdf_cond }}";
{% endif %}
{% for table in arc.tables %}
        {{ table.kind }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
{% if table.index_2 is not none %}
          index_2 ("{{ table.index_2 }}");
{% endif %}
{% if table.rows | length == 1 %}
          values ("{{ table.rows[0] }}");
{% else %}
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
{% endif %}
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
{% for group in cell.sequential %}
    {{ group.kind }} ({{ group.state | join(", ") }}) {
{% for key, value in group.attributes %}
      {{ key }} : {{ value }};
{% endfor %}
    }
{% endfor %}
{% if cell.test_cell %}
    test_cell () {
{% for pin in cell.test_cell.pins %}
      pin ({{ pin.name }}) {
        direction : {{ pin.direction }};
{% if pin.function %}
        function : "{{ pin.function }}";
{% endif %}
{% if pin.signal_type %}
        signal_type : {{ pin.signal_type }};
{% endif %}
      }
{% endfor %}
      ff ({{ cell.test_cell.ff.state | join(", ") }}) {
{% for key, value in cell.test_cell.ff.attributes %}
        {{ key }} : {{ value }};
{% endfor %}
      }
    }
{% endif %}
  }
