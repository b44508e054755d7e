{% import '_common.j2' as c with context %}
{{ c.header('phases and static supply current: the cross-checks of nonoverlap_ns and supply_current_ua') }}
{{ c.refs() }}
Vclk clk 0 PULSE({{ vdd }} 0 {{ t_hold_us }}u {{ edge_ns }}n {{ edge_ns }}n {{ clk_low_ns }}n {{ period_ns }}n)
{{ c.sequencer(rst_release_us) }}
{{ c.dut() }}
.ic v(xbq.g1p)={{ ic.g }} v(xbq.g1n)={{ ic.g }} v(xbq.g2p)={{ ic.g }} v(xbq.g2n)={{ ic.g }}
.ic v(xbq.v1p)={{ '%.9f' % ic.v1p }} v(xbq.v1n)={{ '%.9f' % ic.v1n }} v(outp)={{ '%.9f' % ic.outp }} v(outn)={{ '%.9f' % ic.outn }}
.ic v(xbq.cmfb1)={{ ic.cmfb }} v(xbq.cmfb2)={{ ic.cmfb }}
.control
{{ c.options('gear') }}
* {{ clocks_bench_clocks }} clocks by the gear rule at a 2 ns step cap (0.5 ns: ngspice's timestep
* collapsed at the first rising clock edge at the typical corner): the phases written for Python
* (the gaps over clocks {{ clocks_gap_first }} to {{ clocks_gap_first + steps - 1 }}, every step of
* the sequence, both signs), and timed by ngspice's meas on clocks 5 and 6
tran 2n {{ '%.4f' % (t_hold_us + clocks_bench_clocks * period_ns * 1e-3) }}u 0 2n
wrdata clocks.dat v(xbq.phi1) v(xbq.phi1d) v(xbq.phi2) v(xbq.phi2d)
meas tran a_f when v(xbq.phi1d)={{ nonoverlap_level * vdd }} fall=5
meas tran a_r when v(xbq.phi2)={{ nonoverlap_level * vdd }} rise=5
meas tran b_f when v(xbq.phi2d)={{ nonoverlap_level * vdd }} fall=5
meas tran b_r when v(xbq.phi1)={{ nonoverlap_level * vdd }} rise=5
meas tran c_f when v(xbq.phi1d)={{ nonoverlap_level * vdd }} fall=6
meas tran c_r when v(xbq.phi2)={{ nonoverlap_level * vdd }} rise=6
meas tran d_f when v(xbq.phi2d)={{ nonoverlap_level * vdd }} fall=6
meas tran d_r when v(xbq.phi1)={{ nonoverlap_level * vdd }} rise=6
let gaps = vector(4)
let gaps[0] = a_r - a_f
let gaps[1] = b_r - b_f
let gaps[2] = c_r - c_f
let gaps[3] = d_r - d_f
let nov = vecmin(gaps) * 1e9
echo "RESULT nonoverlap_min_ns $&nov"
* static supply current: phase 1 held, the 0.5 us before the first phase 2
meas tran idd_static avg i(Vdd) from={{ t_hold_us - 0.5 }}u to={{ t_hold_us - 0.01 }}u
let istat = -idd_static * 1e6
echo "RESULT idd_static_ua $&istat"
.endc
.end
