{#- Shared parts of the reference's benches. ctx: blocks/iref/sizing.py bench_context() and oxstep/bench.py corner_context(). -#}
{% macro header(title) -%}
* OXSTEP iref bench: {{ title }} ({{ corner_name }}, {{ source }} netlist)
.lib cornerMOSlv.lib {{ mos }}
.lib cornerCAP.lib {{ cap }}
.lib cornerRES.lib {{ res }}
.include {{ netlist }}
.temp {{ temp }}
* a node held only by capacitors (an extracted rppd's body) needs a path for the matrix
.options rshunt=1e12
Vss vss 0 0
{%- endmacro %}

{% macro load(k, x='') -%}
* output {{ k }} into a load like the OTA's ibias pin: a diode-connected NMOS, current through Vm{{ x }}{{ k }}
Vm{{ x }}{{ k }} iout{{ k }}{{ x }} l{{ x }}{{ k }} 0
Xload{{ x }}{{ k }} l{{ x }}{{ k }} l{{ x }}{{ k }} vss vss sg13_lv_nmos w={{ load_w_um }}u l={{ load_l_um }}u ng=1
{%- endmacro %}

{% macro dut(x='') -%}
X{{ 'dut' ~ x }} iout1{{ x }} iout2{{ x }} vdd vss iref
{%- endmacro %}
