{% import '_common.j2' as c with context %}
{{ c.header('open-loop DC transfer sweep: gain by a second route, linear swing') }}
{{ c.static_phases() }}
* open loop: inp = vcm + vid/2, inn = vcm - vid/2; common mode held by the bench's DC loop
Vid vid 0 0
Eip inp 0 vol='v(vcm) + v(vid)/2'
Ein inn 0 vol='v(vcm) - v(vid)/2'
CLp outp 0 {{ cl_ac_ff }}f
CLn outn 0 {{ cl_ac_ff }}f
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)') }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
{{ c.options() }}
dc Vid {{ dc_vid_from }} {{ dc_vid_to }} {{ dc_vid_step }}
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
wrdata dc.dat vod vocm
let npts = length(vod)
echo "RESULT dc_points $&npts"
.endc
.end
