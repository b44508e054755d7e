{% import '_common.j2' as c with context %}
{{ c.header('supply current: operating point and clocked transient average', opiter=False) }}
{{ c.clocked_phases() }}
* the ibias source is fed from vdd and counts
{{ c.integrator('1', 'inp', 'inn', 'outp', 'outn') }}
{{ c.cm_dc_loop('1', 'outp', 'outn', 'v(vcm)', 'tran') }}
{{ c.release() }}
{{ c.ota('1', 'inp', 'inn', 'outp', 'outn') }}
.control
{{ c.options() }}
op
let vocm0 = (v(outp)+v(outn))/2
echo "RESULT vocm_op $&vocm0"
let iop = -i(Vdd)*1e6
echo "RESULT supply_current_ua $&iop"
tran {{ clk_tstep_ns }}n {{ supply_tstop_ns }}n 0 {{ clk_tstep_ns }}n
let idd = -i(Vdd)
meas tran iavg avg idd from={{ supply_avg_from_ns }}n to={{ supply_tstop_ns }}n
let iavg_ua = iavg*1e6
echo "RESULT supply_current_tran_ua $&iavg_ua"
let npts = length(idd)
echo "RESULT supply_points $&npts"
.endc
.end
