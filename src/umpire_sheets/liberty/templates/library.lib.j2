{% macro table_group(kind, table) %}
        {{ kind }} ({{ table.template }}) {
{% for axis in table.index %}
          index_{{ loop.index }} ("{{ axis | axis }}");
{% endfor %}
{% if table.values.ndim == 1 %}
          values ("{{ table.values | row }}");
{% else %}
          values ( \
{% for row in table.values %}
            "{{ row | row }}"{{ "," if not loop.last }} \
{% endfor %}
          );
{% endif %}
        }
{% endmacro %}
library ({{ name }}) {
{% if comment_lines %}
  /*
{% for line in comment_lines %}
    {{ line }}
{% endfor %}
  */
{% endif %}
  delay_model : table_lookup;
  time_unit : "1ps";
{% for unit, value in units.items() %}
  {{ unit }} : {{ value }};
{% endfor %}
  capacitive_load_unit (1,ff);
{% for supply, voltage in library.voltage_map %}
  voltage_map ({{ supply }}, {{ voltage | number }});
{% endfor %}
{% for key, value in attributes %}
  {{ key }} : {{ value }};
{% endfor %}
  operating_conditions ({{ library.operating_conditions_name }}) {
{% for key, value in library.operating_conditions.items() %}
    {{ key }} : {{ value | number }};
{% endfor %}
  }
  default_operating_conditions : {{ library.operating_conditions_name }};
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
{% for variable in template.variables %}
    variable_{{ loop.index }} : {{ variable }};
{% endfor %}
{% for axis in template.index %}
    index_{{ loop.index }} ("{{ axis | axis }}");
{% endfor %}
  }
{% endfor %}
{% for group, (kind, levels) in library.voltage_groups.items() %}
  {{ kind }} ({{ group }}) {
{% for key, value in levels.items() %}
    {{ key }} : {{ value | number }};
{% endfor %}
  }
{% endfor %}
{% for entry in cells %}
{% set cell = entry.cell %}
  cell ({{ cell.name }}) {
    area : {{ cell.area | number }};
{% if cell.clock_gating %}
    clock_gating_integrated_cell : {{ cell.clock_gating }};
{% endif %}
{% for pg_name, pg_type, voltage_name in cell.pg_pins %}
    pg_pin ({{ pg_name }}) {
      pg_type : {{ pg_type }};
      voltage_name : {{ voltage_name | quoted("voltage_name") }};
    }
{% endfor %}
{% for pin in cell.pins.values() %}
    pin ({{ pin.name }}) {
      direction : {{ pin.direction }};
{% if pin.clock %}
      clock : true;
{% endif %}
{% if pin.name in entry.capacitance %}
{% set found = entry.capacitance[pin.name] %}
      capacitance : {{ found.largest | measured }};
      rise_capacitance : {{ found.rise[1] | measured }};
      rise_capacitance_range ({{ found.rise[0] | measured }}, {{ found.rise[1] | measured }});
      fall_capacitance : {{ found.fall[1] | measured }};
      fall_capacitance_range ({{ found.fall[0] | measured }}, {{ found.fall[1] | measured }});
{% endif %}
{% if pin.function %}
      function : {{ pin.function | quoted("function") }};
{% endif %}
{% if pin.max_transition is not none %}
      max_transition : {{ pin.max_transition | number }};
{% endif %}
{% if pin.max_capacitance is not none %}
      max_capacitance : {{ pin.max_capacitance | number }};
{% endif %}
{% for key, value in pin_attributes(pin) %}
      {{ key }} : {{ value }};
{% endfor %}
{% for group in entry.timing.get(pin.name, []) %}
      timing () {
        related_pin : {{ group.related_pin | quoted("related_pin") }};
{% if group.timing_sense %}
        timing_sense : {{ group.timing_sense }};
{% endif %}
        timing_type : {{ group.timing_type }};
{% if group.when %}
        when : {{ group.when | quoted("when") }};
{% endif %}
{% if group.sdf_cond %}
        sdf_cond : {{ group.sdf_cond | quoted("sdf_cond") }};
{% endif %}
{% for kind, table in group.tables.items() %}
{{ table_group(kind, table) }}
{%- endfor %}
      }
{% endfor %}
    }
{% endfor %}
{% set storage_names, storage_attributes = storage[cell.name] %}
    {{ cell.sequential_kind }} ({{ storage_names }}) {
{% for key, value in storage_attributes %}
      {{ key }} : {{ value }};
{% endfor %}
    }
  }
{% endfor %}
}
