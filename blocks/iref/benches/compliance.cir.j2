{% import '_common.j2' as c with context -%}
{% import '_compliance.j2' as m with context -%}
{{ c.header('output compliance at the low supply: DC sweep of each output voltage') }}
{% call(j) m.circuit() %}0{% endcall %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{% for k in range(1, n_outputs + 1) -%}
let vl{{ k }} = v(iout{{ k }}_0)
echo "RESULT vload{{ k }}_v $&vl{{ k }}"
{% endfor -%}
{% for j in range(1, n_outputs + 1) -%}
dc Vsw{{ j }} 0 {{ v_low }} {{ compliance_step_v }}
wrdata compliance{{ j }}.dat i(Vsw{{ j }})
{% endfor -%}
echo "RESULT done 1"
.endc
.end
