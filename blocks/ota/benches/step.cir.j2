{% import '_common.j2' as c with context %}
{{ c.header('closed-loop SC-like step of the worst integrator: settling, slew, small-step poles', opiter=False) }}
{{ c.clocked_phases() }}
* {{ worst_name }}: C_in from the step source to each input, C_f from each output back to the
* opposite input, C_p at each input, C_L at each output (the CMFB capacitors are inside the cell);
* an ideal bench switch across each C_f sets the DC point and opens at the release time
.param cin={{ cin_ff }}f cf={{ cf_ff }}f cp={{ cp_ext_ff }}f cl={{ cl_step_ff }}f
Vsp sp vcm PWL({{ step_pwl_p }})
Vsn sn vcm PWL({{ step_pwl_n }})
Cinp sp inp {cin}
Cinn sn inn {cin}
Cfp outn inp {cf}
Cfn outp inn {cf}
Sfp outn inp rel 0 swrel
Sfn outp inn rel 0 swrel
Cpp inp 0 {cp}
Cpn inn 0 {cp}
CLp outp 0 {cl}
CLn outn 0 {cl}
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
