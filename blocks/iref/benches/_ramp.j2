{% import '_common.j2' as c with context -%}
{% macro ramp_bench(ramp_us, out, cross=False) -%}
{{ c.header('R4: supply ramp of %g us from the zero state' % ramp_us) }}
Vdd vdd 0 pwl(0 0 {{ ramp_us }}u {{ vdd }})
{{ c.dut() }}
{% for k in range(1, n_outputs + 1) -%}
{{ c.load(k) }}
{% endfor -%}
{% if not cross -%}
* gear: trapezoidal integration rang and left a DC error in the currents (see zero_state)
.options method=gear
{% else -%}
* the cross-check: trapezoidal integration at half the time step, measured by ngspice's meas
.options method=trap
{% endif -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% set tstop = ramp_us + r4_after_us -%}
{% set tstep = r4_tstep_ns / (2 if cross else 1) -%}
{% if cross -%}
{% for k in range(1, n_outputs + 1) %}let thi{{ k }} = 0
let tlo{{ k }} = 0
{% endfor -%}
{% endif -%}
* every node at 0 V at t = 0 (uic: no operating point)
tran {{ tstep }}n {{ tstop }}u 0 {{ tstep }}n uic
{% if not cross -%}
wrdata {{ out }}.dat {% for k in range(1, n_outputs + 1) %}i(vm{{ k }}) {% endfor %}v(vdd)
echo "RESULT done 1"
{% else -%}
{% for k in range(1, n_outputs + 1) -%}
meas tran fin{{ k }} avg i(vm{{ k }}) from={{ tstop - r4_final_span_us }}u to={{ tstop }}u
let lo{{ k }} = fin{{ k }} * {{ 1 - r4_band }}
let hi{{ k }} = fin{{ k }} * {{ 1 + r4_band }}
meas tran imin{{ k }} min i(vm{{ k }})
meas tran imax{{ k }} max i(vm{{ k }})
* a band edge that is never crossed is not measured (its time stays 0)
if imin{{ k }} < lo{{ k }}
meas tran tlo{{ k }} when i(vm{{ k }})=lo{{ k }} cross=last
end
if imax{{ k }} > hi{{ k }}
meas tran thi{{ k }} when i(vm{{ k }})=hi{{ k }} cross=last
end
echo "RESULT fin{{ k }} $&fin{{ k }}"
echo "RESULT tlo{{ k }} $&tlo{{ k }}"
echo "RESULT thi{{ k }} $&thi{{ k }}"
{% endfor -%}
{% endif -%}
.endc
.end
{%- endmacro %}
