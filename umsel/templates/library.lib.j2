  /* design rules */
{% for key, value in defaults %}
  {{ key }} : {{ value }};
{% endfor %}

  /* table templates, one for each shape */
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
{% for variable in template.variables %}
    variable_{{ loop.index }} : {{ variable }};
{% endfor %}
{% for index in template.indices %}
    index_{{ loop.index }} ("{{ index }}");
{% endfor %}
  }
{% endfor %}

