{% import '_common.j2' as c with context -%}
{% macro circuit() -%}
Vdd vdd 0 {{ v_low }}
* instance 0: both outputs into their loads (the loads' voltages at this supply)
{{ c.dut('_0') }}
{% for k in range(1, n_outputs + 1) -%}
{{ c.load(k, '_0') }}
{% endfor -%}
{% for j in range(1, n_outputs + 1) -%}
* instance {{ j }}: output {{ j }} on the voltage source Vsw{{ j }}, the others into their loads
{{ c.dut('_' ~ j) }}
{% for k in range(1, n_outputs + 1) -%}
{% if k == j -%}
Vsw{{ j }} iout{{ k }}_{{ j }} 0 {{ caller(j) }}
{% else -%}
{{ c.load(k, '_' ~ j) }}
{% endif -%}
{% endfor -%}
{% endfor -%}
{%- endmacro %}
