{#- Open-loop multi-tone transient with one clock phase held high: the same loads and bench-only
    DC loops as the AC bench (closed at DC behind 1e9 H, so open during the run), the differential
    input a sum of small sines; the fit of vod/vid at each tone is done by the figure code. -#}
{% import '_common.j2' as c with context %}
{% macro tones(phase) -%}
{{ c.header('open-loop multi-tone transient with phase ' ~ phase ~ ' held high: loop gain and phase at each tone', opiter=False) }}
{{ c.static_phases(phase) }}
* load of the worst integrator seen from the open loop: C_L + C_f (1 - beta) per output
CLp outp 0 {{ cl_ac_ff }}f
CLn outn 0 {{ cl_ac_ff }}f
* bench-only differential DC loop: holds v(outp)-v(outn) at 0 at DC, open during the run
Efb fbx 0 vol='v(outp)-v(outn)'
Lfb fbx fbd {{ l_big }}
Rfb fbd 0 1
Eipx inpx 0 vol='{{ c.rail('v(vcm) - ' ~ fb_gain ~ '*v(fbd)') }}'
Einx innx 0 vol='{{ c.rail('v(vcm) + ' ~ fb_gain ~ '*v(fbd)') }}'
* the tones: {{ tone_amp_v * 1e3 }} mV on each input, opposite signs ({{ 2 * tone_amp_v * 1e3 }} mV differential each)
{% for f in tones_hz -%}
Vtp{{ loop.index0 }} {{ 'inp' if loop.first else 'tp' ~ loop.index0 }} {{ 'inpx' if loop.last else 'tp' ~ loop.index }} dc 0 sin(0 {{ tone_amp_v }} {{ f }})
Vtn{{ loop.index0 }} {{ 'inn' if loop.first else 'tn' ~ loop.index0 }} {{ 'innx' if loop.last else 'tn' ~ loop.index }} dc 0 sin(0 {{ -tone_amp_v }} {{ f }})
{% endfor -%}
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)') }}
{{ c.op_guess('1', 'outp', 'outn') }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.control
{{ c.options() }}
{{ c.op_held() }}
let vocm_op = (v(outp)+v(outn))/2
echo "RESULT vocm_op $&vocm_op"
tran {{ tone_tstep_ns }}n {{ tone_tstop_ns }}n 0 {{ tone_tstep_ns }}n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let vocm = (v(outp)+v(outn))/2
wrdata tones{{ '' if phase == 1 else '_phi2' }}.dat vod vid vocm
let npts = length(vod)
echo "RESULT tone_points $&npts"
.endc
.end
{%- endmacro %}
