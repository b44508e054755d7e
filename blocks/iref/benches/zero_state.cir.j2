{% import '_common.j2' as c with context -%}
{{ c.header('from the zero-current state: supply at full value within ' ~ zero_edge_ns ~ ' ns, every node at 0 V') }}
* the supply in {{ zero_edge_ns }} ns (a step from 0 V with every node at 0 V stalled the step control)
Vdd vdd 0 pwl(0 0 {{ zero_edge_ns }}n {{ vdd }})
{{ c.dut() }}
{% for k in range(1, n_outputs + 1) -%}
{{ c.load(k) }}
{% endfor -%}
* gear: trapezoidal integration left a DC error of up to 4 % in the supply current at the
* end of a start-up transient (ringing); gear matched the operating point
.options method=gear
.control
set num_threads=1
tran {{ r4_tstep_ns }}n {{ zero_tstop_us }}u 0 {{ r4_tstep_ns }}n uic
meas tran i1_end find i(vm1) at={{ zero_tstop_us }}u
meas tran idd_end find i(vdd) at={{ zero_tstop_us }}u
let idd = -idd_end
echo "RESULT iout1_a_end $&i1_end"
echo "RESULT idd_a_end $&idd"
.endc
.end
