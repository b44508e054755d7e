{% import '_common.j2' as c with context %}
{{ c.header('R1 tone: THD, SFDR, images, amplitude, supply current, phases') }}
{{ c.refs() }}
* master clock: high (phase 1) from t = 0 for {{ t_hold_us }} us, then {{ period_ns }} ns periods
Vclk clk 0 PULSE({{ vdd }} 0 {{ t_hold_us }}u {{ edge_ns }}n {{ edge_ns }}n {{ clk_low_ns }}n {{ period_ns }}n)
{{ c.sequencer(rst_release_us) }}
{{ c.dut() }}
* listed initial conditions (held for the operating point only): both integrators at the ideal
* steady state after step 15, virtual grounds at vcm, each OTA's CMFB node
.ic v(xbq.g1p)={{ ic.g }} v(xbq.g1n)={{ ic.g }} v(xbq.g2p)={{ ic.g }} v(xbq.g2n)={{ ic.g }}
.ic v(xbq.v1p)={{ '%.9f' % ic.v1p }} v(xbq.v1n)={{ '%.9f' % ic.v1n }} v(outp)={{ '%.9f' % ic.outp }} v(outn)={{ '%.9f' % ic.outn }}
.ic v(xbq.cmfb1)={{ ic.cmfb }} v(xbq.cmfb2)={{ ic.cmfb }}
.control
{{ c.options() }}
tran {{ tmax_ns }}n {{ '%.4f' % t_stop_us }}u 0 {{ tmax_ns }}n
wrdata thd.dat v(outp) v(outn) i(Vdd) v(xbq.phi1) v(xbq.phi1d) v(xbq.phi2) v(xbq.phi2d)
let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
