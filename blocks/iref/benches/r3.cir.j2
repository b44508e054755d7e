{% import '_common.j2' as c with context -%}
{{ c.header('R3: output currents at each supply') }}
.param vsup={{ vdd }}
Vdd vdd 0 {vsup}
{{ c.dut() }}
{% for k in range(1, n_outputs + 1) -%}
{{ c.load(k) }}
{% endfor -%}
.control
set num_threads=1
{% for v in supplies -%}
{% set tag = ('%.2f' % v).rstrip('0').rstrip('.').replace('.', 'v') -%}
alterparam vsup={{ v }}
reset
op
{% for k in range(1, n_outputs + 1) -%}
let i{{ k }} = i(vm{{ k }})
let vl{{ k }} = v(iout{{ k }})
echo "RESULT iout{{ k }}_a_{{ tag }} $&i{{ k }}"
echo "RESULT vload{{ k }}_v_{{ tag }} $&vl{{ k }}"
{% endfor -%}
let idd = -i(vdd)
echo "RESULT idd_a_{{ tag }} $&idd"
{% endfor -%}
.endc
.end
