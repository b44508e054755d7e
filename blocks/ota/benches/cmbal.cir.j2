{% import '_common.j2' as c with context %}
{{ c.header('output common mode under clocked phases from balance, inputs where the cmfb bench ends', opiter=False) }}
{{ c.clocked_phases() }}
* the DC loop holds the output common mode at vcm at the operating point and the inputs
* {{ '%.4f' % cmbal_in_shift_v }} V below it (beta times the cmfb bench's {{ cmfb_step_mv }} mV: where
* that bench's inputs end); from the release time only the cell's SC CMFB acts
{{ c.integrator('1', 'inp', 'inn', 'outp', 'outn', in_shift=cmbal_in_shift_v) }}
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)', 'tran') }}
{{ c.release() }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.control
{{ c.options() }}
tran {{ clk_tstep_ns }}n {{ cmbal_tstop_ns }}n 0 {{ clk_tstep_ns }}n
let vocm = (v(outp)+v(outn))/2
let vicm = (v(inp)+v(inn))/2
wrdata cmbal.dat vocm vicm v(phi1)
let npts = length(vocm)
echo "RESULT cmbal_points $&npts"
.endc
.end
