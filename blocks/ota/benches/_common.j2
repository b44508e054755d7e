{#- Shared parts of the OTA benches. ctx: see blocks/ota/sizing.py bench_context() and oxstep/bench.py corner_context(). -#}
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
* bench-only DC common-mode loop on pin cmfb{{ x }}, its drive clamped to the rails (an unclamped
* drive let the operating point of an extracted netlist settle far outside the rails):
{%- if kind == 'ac' %}
* closed at DC through a {{ l_big }} H inductor, open at every frequency of interest
Ecm{{ x }} cmx{{ x }} 0 vol='max(0, min({{ vdd }}, {{ cm_v0 }} + {{ cm_k }}*((v({{ outp }})+v({{ outn }}))/2 - ({{ target }}))))'
Lcm{{ x }} cmx{{ x }} cmfb{{ x }} {{ l_big }}
{%- else %}
* closed for the operating point, opened by an ideal bench switch at {{ t_release }} (then only the
* cell's SC CMFB acts)
Ecm{{ x }} cmx{{ x }} 0 vol='max(0, min({{ vdd }}, {{ cm_v0 }} + {{ cm_k }}*((v({{ outp }})+v({{ outn }}))/2 - ({{ target }}))))'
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

{% macro integrator(x, inp, inn, outp, outn, src_p='vcm', src_n='vcm', in_shift=0) -%}
* the worst integrator's capacitors around OTA {{ x }}: C_in from {{ src_p }}/{{ src_n }} to the inputs,
* C_f from each output to the opposite input, C_p at each input, C_L at each output (the CMFB
* capacitors are inside the cell); an ideal bench switch across each C_f sets the DC point and
* opens at the release time, so that an offset of the OTA is held on the capacitors
Cinp{{ x }} {{ src_p }} {{ inp }} {{ cin_ff }}f
Cinn{{ x }} {{ src_n }} {{ inn }} {{ cin_ff }}f
Cfp{{ x }} {{ outn }} {{ inp }} {{ cf_ff }}f
Cfn{{ x }} {{ outp }} {{ inn }} {{ cf_ff }}f
{% if in_shift -%}
* the switches take the inputs {{ in_shift }} V below the outputs, so that the input common mode
* starts at vcm while the output common mode starts {{ in_shift }} V above it
Esfp{{ x }} sfp{{ x }} 0 vol='v({{ outn }}) - {{ in_shift }}'
Esfn{{ x }} sfn{{ x }} 0 vol='v({{ outp }}) - {{ in_shift }}'
Sfp{{ x }} sfp{{ x }} {{ inp }} rel 0 swrel
Sfn{{ x }} sfn{{ x }} {{ inn }} rel 0 swrel
{% else -%}
Sfp{{ x }} {{ outn }} {{ inp }} rel 0 swrel
Sfn{{ x }} {{ outp }} {{ inn }} rel 0 swrel
{% endif -%}
Cpp{{ x }} {{ inp }} 0 {{ cp_ext_ff }}f
Cpn{{ x }} {{ inn }} 0 {{ cp_ext_ff }}f
CLp{{ x }} {{ outp }} 0 {{ cl_step_ff }}f
CLn{{ x }} {{ outn }} 0 {{ cl_step_ff }}f
{%- endmacro %}

{% macro options() -%}
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{%- endmacro %}
