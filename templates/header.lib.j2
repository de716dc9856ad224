/* {{ banner }} */
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "{{ fields.delay_model }}";
    bus_naming_style : "{{ fields.bus_naming_style }}";
{% for name, value in fields.units.items() if name != "capacitive_load_unit" %}
    {{ name }} : "{{ value }}";
{% endfor %}
    capacitive_load_unit ({{ fields.units.capacitive_load_unit[0] | num }}, "{{ fields.units.capacitive_load_unit[1] }}");
{% for name, value in fields.defaults.items() %}
    {{ name }} : {{ value | num }};
{% endfor %}
{% for name, value in fields.thresholds.items() %}
    {{ name }} : {{ value | num }};
{% endfor %}
    slew_derate_from_library : {{ fields.slew_derate | num }};
    nom_process : 1;
    nom_temperature : {{ corner.temp | num }};
    nom_voltage : {{ corner.vdd | num }};
    default_operating_conditions : "{{ corner.name }}";
    operating_conditions ("{{ corner.name }}") {
        process : 1;
        temperature : {{ corner.temp | num }};
        voltage : {{ corner.vdd | num }};
        tree_type : "balanced_tree";
    }
{% for rail, value in voltage_map %}
    voltage_map ("{{ rail }}", {{ value | num }});
{% endfor %}
{% for template in fields.templates %}
    {{ template.kind }} ("{{ template.name }}") {
{% for variable in template.variables %}
        variable_{{ loop.index }} : "{{ variable }}";
{% endfor %}
{% for index in template.indices %}
        index_{{ loop.index }} ("{{ index | numlist }}");
{% endfor %}
    }
{% endfor %}
    normalized_driver_waveform ("{{ fields.driver_waveform.template }}") {
        driver_waveform_name : "{{ fields.driver_waveform.name }}";
        index_1 ("{{ fields.driver_waveform.slews | numlist }}");
        index_2 ("{{ fields.driver_waveform.voltages | numlist }}");
        values ({% for row in fields.driver_waveform.times %}"{{ row | numlist }}"{{ ", \\\n                " if not loop.last }}{% endfor %});
    }
