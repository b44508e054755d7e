{% import '_common.j2' as c with context %}
{% set nodes = powerup_nodes if source == 'schematic' else powerup_nodes_extracted %}
{{ c.header('power-up from the all-zero state: every node reaches its periodic operating point') }}
{{ c.refs(ramp_us=powerup_ramp_us) }}
* master clock: phase 1 held from t = 0 until {{ '%.4f' % powerup_hold_us }} us (after the ramp), then {{ period_ns }} ns periods
Vclk clk 0 PULSE({{ vdd }} 0 {{ '%.4f' % powerup_hold_us }}u {{ edge_ns }}n {{ edge_ns }}n {{ clk_low_ns }}n {{ period_ns }}n)
{{ c.sequencer(powerup_rst_us) }}
{{ c.dut() }}
* no initial conditions: every node starts at 0 V with the supply
.control
{{ c.options() }}
* print grid one point per clock, {{ 0.1 }} us before each phase 2 (the step cap is the last argument)
tran {{ period_ns }}n {{ '%.4f' % powerup_t_stop_us }}u 0 {{ tmax_ns }}n
{% set t2 = powerup_t_stop_us %}{% set t1 = powerup_t_stop_us - steps * period_ns * 1e-3 %}
* route 1 (ngspice): each node at the last two grid instants one output period apart
let dmax = 0
{% for n in nodes -%}
meas tran pa{{ loop.index }} find v({{ n }}) at={{ '%.4f' % t1 }}u
meas tran pb{{ loop.index }} find v({{ n }}) at={{ '%.4f' % t2 }}u
let dd = abs(pb{{ loop.index }} - pa{{ loop.index }})
if dd > dmax
  let dmax = dd
end
{% endfor -%}
let dmv = dmax * 1e3
echo "RESULT drift_meas_mv $&dmv"
* route 2 (Python): the same nodes on ngspice's linearised grid
linearize
wrdata powerup.dat {% for n in nodes %}v({{ n }}) {% endfor %}

let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
