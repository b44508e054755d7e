{% import '_common.j2' as c with context %}
{{ c.header('closed-loop SC-like step of the worst integrator: settling, slew, small-step poles', opiter=False) }}
{{ c.clocked_phases() }}
* {{ worst_name }}, driven by differential steps at sp/sn
Vsp sp vcm PWL({{ step_pwl_p }})
Vsn sn vcm PWL({{ step_pwl_n }})
{{ c.integrator('1', 'inp', 'inn', 'outp', 'outn', 'sp', 'sn') }}
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)', 'tran') }}
{{ c.release() }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.control
{{ c.options() }}
tran {{ step_tstep_ns }}n {{ step_tstop_ns }}n 0 {{ step_tstep_ns }}n
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
wrdata step.dat vod vocm v(phi1)
let npts = length(vod)
echo "RESULT step_points $&npts"
.endc
.end
