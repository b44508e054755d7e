{% import '_common.j2' as c with context -%}
{{ c.header('supply sensitivity cross-check: DC sweep of the supply over R3\'s range') }}
Vdd vdd 0 {{ supplies[0] }}
{{ c.dut() }}
{% for k in range(1, n_outputs + 1) -%}
{{ c.load(k) }}
{% endfor -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdd {{ supplies[0] }} {{ supplies[-1] }} {{ line_step_v }}
wrdata linesweep.dat {% for k in range(1, n_outputs + 1) %}i(vm{{ k }}) {% endfor %}
echo "RESULT done 1"
.endc
.end
