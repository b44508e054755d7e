{#- The open-loop AC bench with one clock phase held high (phase 1 or 2); bias 'ideal' (the
    bench's ideal current source) or 'iref' (an output of B1, blocks/iref, in its place). -#}
{% import '_common.j2' as c with context %}
{% macro ac(phase, bias='ideal') -%}
{{ c.header('open-loop AC with phase ' ~ phase ~ ' held high: gain, UGF, phase margin; gain against '
            ~ 'output level' ~ (', biased from B1' if bias == 'iref' else '')) }}
{% if bias == 'iref' -%}
.include {{ used_netlists.iref }}
* an extracted rppd's body is held only by capacitors: a path for the matrix (as B1's own benches)
.options rshunt=1e12
{% endif -%}
{{ c.static_phases(phase) }}
* load of the worst integrator seen from the open loop: C_L + C_f (1 - beta) per output
CLp outp 0 {{ cl_ac_ff }}f
CLn outn 0 {{ cl_ac_ff }}f
* bench-only differential DC loop: holds v(outp)-v(outn) at vodt at DC, open for AC
.param vodt=0
Efb fbx 0 vol='v(outp)-v(outn)-vodt'
Lfb fbx fbd {{ l_big }}
Rfb fbd 0 1
Eipx inpx 0 vol='{{ c.rail('v(vcm) - ' ~ fb_gain ~ '*v(fbd)') }}'
Einx innx 0 vol='{{ c.rail('v(vcm) + ' ~ fb_gain ~ '*v(fbd)') }}'
Vacp inp inpx dc 0 ac 0.5
Vacn inn innx dc 0 ac 0.5 180
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)') }}
{{ c.op_guess('1', 'outp', 'outn') }}
{% if bias == 'iref' -%}
{{ c.ota_from_iref('1', 'inp', 'inn', 'outp', 'outn') }}
{% else -%}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
{% endif -%}
.control
{{ c.options() }}
{{ c.op_held() }}
let vocm = (v(outp)+v(outn))/2
echo "RESULT vocm_op $&vocm"
{% if bias == 'iref' -%}
{{ c.iref_currents('1') }}
{% endif -%}
ac dec {{ ac_points_per_dec }} 1 10G
let vod = v(outp)-v(outn)
let gdb = db(vod)
let ph = cph(vod)*180/pi
meas ac a0 find gdb at=1
meas ac fu when gdb=0
meas ac phu find ph at=fu
meas ac fb when gdb={{ inv_beta_db }}
meas ac phb find ph at=fb
let ugf_mhz = fu/1e6
let pm = 180 + phu
let pmb = 180 + phb
let fb_mhz = fb/1e6
echo "RESULT dc_gain_db $&a0"
echo "RESULT ugf_mhz $&ugf_mhz"
echo "RESULT phase_margin_deg $&pm"
echo "RESULT pm_beta_deg $&pmb"
echo "RESULT f_beta_mhz $&fb_mhz"
* incremental gain against the output level: the DC loop holds vod at each target
{% for v in swing_targets %}
alterparam vodt={{ v }}
reset
op
let vo = v(outp)-v(outn)
echo "RESULT swvod_{{ loop.index0 }} $&vo"
ac lin 1 {{ swing_f_hz }} {{ swing_f_hz }}
let g0 = db(v(outp)-v(outn))
echo "RESULT swgain_{{ loop.index0 }} $&g0"
{% endfor %}
.endc
.end
{%- endmacro %}
