{#- One OTA, phases static, capacitive feedback C_f from each output to the opposite input with a
    step source in series; C_in from each input to vcm and C_p to ground set the feedback factor. -#}
{% import '_common.j2' as c with context %}
{% macro loop(name, cf, cin, cp, cl, what) -%}
{{ c.header('small step in capacitive feedback at ' ~ what ~ ': UGF and phase margin from the step response', opiter=False) }}
{{ c.static_phases() }}
* C_f {{ cf }} fF from each output through a step source to the opposite input, C_in {{ cin }} fF from
* each input to vcm, C_p {{ cp }} fF at each input, C_L {{ cl }} fF at each output; an ideal bench
* switch across each feedback branch sets the DC point and opens at the release time
Vsp fbp outn PWL(0 0 {{ loop_t_step_ns }}n 0 {{ loop_t_step_ns + t_edge_ns }}n {{ loop_step_v / 2 }})
Vsn fbn outp PWL(0 0 {{ loop_t_step_ns }}n 0 {{ loop_t_step_ns + t_edge_ns }}n {{ -loop_step_v / 2 }})
Cfp fbp inp {{ cf }}f
Cfn fbn inn {{ cf }}f
Sfp outn inp rel 0 swrel
Sfn outp inn rel 0 swrel
{% if cin > 0 -%}
Cinp inp vcm {{ cin }}f
Cinn inn vcm {{ cin }}f
{% endif -%}
{% if cp > 0 -%}
Cpp inp 0 {{ cp }}f
Cpn inn 0 {{ cp }}f
{% endif -%}
CLp outp 0 {{ cl }}f
CLn outn 0 {{ cl }}f
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)', 'tran') }}
{{ c.release() }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.control
{{ c.options() }}
tran {{ loop_tstep_ns }}n {{ loop_tstop_ns }}n 0 {{ loop_tstep_ns }}n
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
wrdata {{ name }}.dat vod vocm
let npts = length(vod)
echo "RESULT {{ name }}_points $&npts"
.endc
.end
{%- endmacro %}
