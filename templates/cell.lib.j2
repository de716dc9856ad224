    cell ("{{ cell.name }}") {
        area : {{ cell.area | num }};
{% if cell.cell_footprint %}
        cell_footprint : "{{ cell.cell_footprint }}";
{% endif %}
{% for pg in cell.pg_pins %}
        pg_pin ("{{ pg.name }}") {
{% for key in ["pg_type", "voltage_name", "related_bias_pin", "physical_connection"] if key in pg %}
            {{ key }} : "{{ pg[key] }}";
{% endfor %}
        }
{% endfor %}
{% for pin in inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            capacitance : {{ pin.capacitance | num }};
            rise_capacitance : {{ pin.rise_capacitance | num }};
            fall_capacitance : {{ pin.fall_capacitance | num }};
{% for key in ["related_power_pin", "related_ground_pin"] if key in pin %}
            {{ key }} : "{{ pin[key] }}";
{% endfor %}
        }
{% endfor %}
{% for pin in outputs %}
        pin ("{{ pin.name }}") {
            direction : "output";
            function : "{{ pin.function }}";
{% for key in ["related_power_pin", "related_ground_pin"] if key in pin %}
            {{ key }} : "{{ pin[key] }}";
{% endfor %}
{% for group in pin.timing %}
            timing () {
                related_pin : "{{ group.related_pin }}";
                timing_sense : "{{ group.timing_sense }}";
                timing_type : "combinational";
{% if group.when %}
                when : "{{ group.when }}";
                sdf_cond : "{{ group.when }}";
{% endif %}
{% for table in group.tables %}
                {{ table.name }} ("{{ table.template }}") {
{% if table.sigma %}
                    sigma_type : "early_and_late";
{% endif %}
                    index_1 ("{{ table.index_1 | numlist }}");
                    index_2 ("{{ table.index_2 | numlist }}");
                    values ({% for row in table["values"] %}"{{ row | numlist }}"{{ ", \\\n                        " if not loop.last }}{% endfor %});
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
