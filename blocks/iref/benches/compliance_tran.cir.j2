{% import '_common.j2' as c with context -%}
{% import '_compliance.j2' as m with context -%}
{{ c.header('output compliance at the low supply: each output voltage ramped in a transient') }}
{% call(j) m.circuit() %}pwl(0 0 {{ compliance_ramp_us }}u {{ v_low }}){% endcall %}
* gear: trapezoidal integration left a DC error of up to 4 % in the supply current at the
* end of a start-up transient (ringing); gear matched the operating point
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u {{ compliance_ramp_us }}u 0 0.2u
wrdata compliance_tran.dat {% for j in range(1, n_outputs + 1) %}i(Vsw{{ j }}) {% endfor %}
echo "RESULT done 1"
.endc
.end
