{% import '_common.j2' as c with context %}
{{ c.header('CMFB settling under clocked phases from an initial common-mode error', opiter=False) }}
{{ c.clocked_phases() }}
* the DC loop places the output common mode {{ cmfb_step_mv }} mV above vcm at the operating
* point; from the release time only the cell's SC CMFB acts
{{ c.integrator('1', 'inp', 'inn', 'outp', 'outn', in_shift=cmfb_step_v) }}
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)+' ~ cmfb_step_v, 'tran') }}
{{ c.release() }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.control
{{ c.options() }}
tran {{ clk_tstep_ns }}n {{ cmfb_tstop_ns }}n 0 {{ clk_tstep_ns }}n
let vocm = (v(outp)+v(outn))/2
wrdata cmfb.dat vocm v(phi1)
let npts = length(vocm)
echo "RESULT cmfb_points $&npts"
.endc
.end
