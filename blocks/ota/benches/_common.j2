{#- Shared parts of the OTA benches. ctx: see oxstep/bench.py bench_context(). -#}
{% macro header(title, opiter=True) -%}
* OXSTEP ota bench: {{ title }} ({{ corner_name }}, {{ source }} netlist)
.lib cornerMOSlv.lib {{ mos }}
.lib cornerCAP.lib {{ cap }}
.lib cornerRES.lib {{ res }}
.include {{ netlist }}
.temp {{ temp }}
.options savecurrents=0{{ '' if opiter else ' noopiter' }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vcm vcm 0 {{ vcm }}
{%- endmacro %}

{% macro static_phases() -%}
* static phases for DC and AC: phi1 high, phi2 low
Vp1 phi1 0 {{ vdd }}
Vp1b phi1b 0 0
Vp2 phi2 0 0
Vp2b phi2b 0 {{ vdd }}
{%- endmacro %}

{% macro clocked_phases() -%}
* two non-overlapping phases at fclk, phi1 high at t=0; edges {{ t_edge_ns }} ns
Vp1 phi1 0 PULSE({{ vdd }} 0 {{ t_on_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_off1_ns }}n {{ period_ns }}n)
Vp1b phi1b 0 PULSE(0 {{ vdd }} {{ t_on_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_off1_ns }}n {{ period_ns }}n)
Vp2 phi2 0 PULSE(0 {{ vdd }} {{ half_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_on2_ns }}n {{ period_ns }}n)
Vp2b phi2b 0 PULSE({{ vdd }} 0 {{ half_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_on2_ns }}n {{ period_ns }}n)
{%- endmacro %}

{% macro cm_dc_loop(x, outp, outn, target, kind='ac') -%}
* bench-only DC common-mode loop on pin cmfb{{ x }}:
{%- if kind == 'ac' %}
* closed at DC through a {{ l_big }} H inductor, open at every frequency of interest
Ecm{{ x }} cmx{{ x }} 0 vol='{{ cm_v0 }} + {{ cm_k }}*((v({{ outp }})+v({{ outn }}))/2 - ({{ target }}))'
Lcm{{ x }} cmx{{ x }} cmfb{{ x }} {{ l_big }}
{%- else %}
* closed for the operating point, opened by an ideal bench switch at {{ t_release }} (then only the
* cell's SC CMFB acts)
Ecm{{ x }} cmx{{ x }} 0 vol='{{ cm_v0 }} + {{ cm_k }}*((v({{ outp }})+v({{ outn }}))/2 - ({{ target }}))'
Scm{{ x }} cmx{{ x }} cmfb{{ x }} rel 0 swrel
{%- endif %}
{%- endmacro %}

{% macro release() -%}
* release control for the bench's DC loops: 1 at the operating point, 0 from {{ t_release }}
Vrel rel 0 PWL(0 1 {{ t_release }} 0)
.model swrel sw vt=0.5 vh=0.1 ron=1 roff=1e16
{%- endmacro %}

{% macro ota(x, inp, inn, outp, outn) -%}
* each OTA has its own ideal bias current, fed from vdd (it counts in the supply current)
Iib{{ x }} vdd ibias{{ x }} {{ ibias_ua }}u
X{{ x }} {{ inp }} {{ inn }} {{ outp }} {{ outn }} vcm ibias{{ x }} phi1 phi1b phi2 phi2b vdd vss cmfb{{ x }} ota
{%- endmacro %}

{% macro options() -%}
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{%- endmacro %}
