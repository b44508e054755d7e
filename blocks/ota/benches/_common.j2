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
* the bench's DC common-mode loop: offset and gain (see op_held)
.param cmv0={{ cm_v0 }} cmk={{ cm_k }}
{%- endmacro %}

{% macro rail(expr) -%}
{#- expr held between 0 and vdd by a smooth clamp (a tanh about mid-supply): a hard max/min made
    the operating point of a mis-sized OTA fail to converge with phase 2 held high -#}
{{ vdd / 2 }} + {{ vdd / 2 }}*tanh((({{ expr }}) - {{ vdd / 2 }})/{{ vdd / 2 }})
{%- endmacro %}

{% macro static_phases(phase=1) -%}
{% if phase == 1 -%}
* static phases for DC and AC: phi1 high, phi2 low (the CMFB refresh capacitors C1 off the outputs)
Vp1 phi1 0 {{ vdd }}
Vp1b phi1b 0 0
Vp2 phi2 0 0
Vp2b phi2b 0 {{ vdd }}
{%- else -%}
* static phases: phi2 high, phi1 low (the CMFB refresh capacitors C1 across C2, on the outputs)
Vp1 phi1 0 0
Vp1b phi1b 0 {{ vdd }}
Vp2 phi2 0 {{ vdd }}
Vp2b phi2b 0 0
{%- endif %}
{%- endmacro %}

{% macro clocked_phases() -%}
* two non-overlapping phases at fclk, phi1 high at t=0; edges {{ t_edge_ns }} ns
Vp1 phi1 0 PULSE({{ vdd }} 0 {{ t_on_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_off1_ns }}n {{ period_ns }}n)
Vp1b phi1b 0 PULSE(0 {{ vdd }} {{ t_on_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_off1_ns }}n {{ period_ns }}n)
Vp2 phi2 0 PULSE(0 {{ vdd }} {{ half_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_on2_ns }}n {{ period_ns }}n)
Vp2b phi2b 0 PULSE({{ vdd }} 0 {{ half_ns }}n {{ t_edge_ns }}n {{ t_edge_ns }}n {{ t_on2_ns }}n {{ period_ns }}n)
{%- endmacro %}

{% macro cm_dc_loop(x, outp, outn, target, kind='ac') -%}
* bench-only DC common-mode loop on pin cmfb{{ x }}, its drive held between the rails (an unclamped
* drive let the operating point of an extracted netlist settle far outside the rails):
{%- if kind == 'ac' %}
* closed at DC through a {{ l_big }} H inductor, open at every frequency of interest
Ecm{{ x }} cmx{{ x }} 0 vol='{{ rail('cmv0 + cmk*((v(' ~ outp ~ ')+v(' ~ outn ~ '))/2 - (' ~ target ~ '))') }}'
Lcm{{ x }} cmx{{ x }} cmfb{{ x }} {{ l_big }}
{%- else %}
* closed for the operating point, opened by an ideal bench switch at {{ t_release }} (then only the
* cell's SC CMFB acts)
Ecm{{ x }} cmx{{ x }} 0 vol='{{ rail('cmv0 + cmk*((v(' ~ outp ~ ')+v(' ~ outn ~ '))/2 - (' ~ target ~ '))') }}'
Scm{{ x }} cmx{{ x }} cmfb{{ x }} rel 0 swrel
{%- endif %}
{%- endmacro %}

{% macro op_guess(x, outp, outn) -%}
* a first guess for the operating point (ngspice .nodeset, released after the first solution):
* the outputs at vcm and the CMFB node at the DC loop's offset; with phase 2 held high the
* operating point of a mis-sized OTA converged elsewhere without it
.nodeset v({{ outp }})={{ vcm }} v({{ outn }})={{ vcm }} v(cmfb{{ x }})={{ cm_v0 }}
{%- endmacro %}

{% macro op_held(outp='outp', outn='outn') -%}
* the operating point with the DC common-mode loop (gain cmk). Where ngspice's solution does not
* hold the output common mode within {{ op_cm_tol_v }} V of vcm (with phase 2 held high its gmin and
* source stepping failed at some corners of a mis-sized OTA, and the transient op it falls back to
* had not settled), the loop is opened (cmk = 0) and its drive cmv0 found by bisection, {{ cm_bisect_steps }}
* steps, each a plain operating point; the figure code checks the level this reports
* (the vectors of the search are made before the first analysis, in the plot that every later
* plot sees; each reset and op starts a new plot)
let cm_gain = {{ cm_k }}
let mid = {{ cm_v0 }}
let lo = 0
let hi = {{ vdd }}
let k = 0
let vo = 0
op
let vocm_try = (v({{ outp }})+v({{ outn }}))/2
if abs(vocm_try - {{ vcm }}) > {{ op_cm_tol_v }}
  alterparam cmk=0
  while k < {{ cm_bisect_steps }}
    let mid = (lo + hi)/2
    alterparam cmv0=$&mid
    reset
    op
    let vo = (v({{ outp }})+v({{ outn }}))/2
    if vo > {{ vcm }}
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let mid = (lo + hi)/2
  alterparam cmv0=$&mid
  reset
  op
  let cm_gain = 0
end
echo "RESULT cm_loop_gain $&cm_gain"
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

{% macro ota_from_iref(x, inp, inn, outp, outn) -%}
* in place of the ideal bias source: B1 (subckt iref, its {{ source }} netlist) on the bench's vdd
* and vss; iout1 into the OTA's ibias pin, iout2 into a load like that pin (a diode-connected
* NMOS of the OTA's ibias diode size); 0 V ammeters on both outputs and on the OTA's own vdd pin
XB1 iout1 iout2 vdd vss iref
Vmib{{ x }} iout1 ibias{{ x }} 0
Vmib2 iout2 ld2 0
Xld2 ld2 ld2 vss vss sg13_lv_nmos w={{ ibias_load_w_um }}u l={{ ibias_load_l_um }}u ng=1
Vmdd{{ x }} vdd vddo{{ x }} 0
X{{ x }} {{ inp }} {{ inn }} {{ outp }} {{ outn }} vcm ibias{{ x }} phi1 phi1b phi2 phi2b vddo{{ x }} vss cmfb{{ x }} ota
{%- endmacro %}

{% macro iref_currents(x) -%}
* currents at the operating point: the OTA's (its vdd pin plus its ibias current, as the ideal
* benches count their ibias source) and B1's own (its supply current less the OTA's ibias)
let iota_ua = (i(vmdd{{ x }}) + i(vmib{{ x }}))*1e6
let ib1_ua = i(vmib{{ x }})*1e6
let ib2_ua = i(vmib2)*1e6
let iref_own_ua = (-i(vdd) - i(vmdd{{ x }}) - i(vmib{{ x }}))*1e6
echo "RESULT supply_current_ua $&iota_ua"
echo "RESULT ibias_ua $&ib1_ua"
echo "RESULT iout2_ua $&ib2_ua"
echo "RESULT iref_own_ua $&iref_own_ua"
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
* the switches hold the inputs {{ in_shift }} V below the outputs at the operating point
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
