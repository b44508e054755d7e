{#- Shared parts of B3's benches. ctx: blocks/biquad/sizing.py bench_context() and oxstep/bench.py corner_context(). -#}
{% macro header(title) -%}
* OXSTEP biquad bench: {{ title }} ({{ corner_name }}, {{ source }} netlist)
.lib cornerMOSlv.lib {{ mos }}
.lib cornerCAP.lib {{ cap }}
.lib cornerRES.lib {{ res }}
.include {{ used_netlists['ota'] }}
.include {{ netlist }}
.temp {{ temp }}
{%- endmacro %}

{% macro refs(ramp_us=None) -%}
* vcm and the reference pair through {{ ref_series_ohm }} ohm each (a reference buffer's output;
* ideal sources straight onto the switched capacitors left ngspice's timestep collapsing at clock
* edges: the sources' branch currents did not converge)
{% if ramp_us is none -%}
Vdd vdd 0 {{ vdd }}
Vcm vcms 0 {{ vcm }}
Vrp refps 0 {{ '%.9f' % refp }}
Vrn refns 0 {{ '%.9f' % refn }}
{%- else -%}
* supply and references ramp together from 0 V (all-zero start)
Vdd vdd 0 PWL(0 0 {{ ramp_us }}u {{ vdd }})
Vcm vcms 0 PWL(0 0 {{ ramp_us }}u {{ vcm }})
Vrp refps 0 PWL(0 0 {{ ramp_us }}u {{ '%.9f' % refp }})
Vrn refns 0 PWL(0 0 {{ ramp_us }}u {{ '%.9f' % refn }})
{%- endif %}
Rcm vcms vcm {{ ref_series_ohm }}
Rrp refps refp {{ ref_series_ohm }}
Rrn refns refn {{ ref_series_ohm }}
Vss vss 0 0
* each OTA's bias (B1's design current) from an ideal source, decoupled on the pin
Ib1 vdd ibias1 {{ ibias_ua }}u
Ib2 vdd ibias2 {{ ibias_ua }}u
Cb1 ibias1 0 {{ ibias_decouple_pf }}p
Cb2 ibias2 0 {{ ibias_decouple_pf }}p
{%- endmacro %}

{% macro sequencer(rst_release_us) -%}
* B4: the sequencer's RTL through d_cosim (Verilator), clocked by B3's phase 1 (pin seqclk);
* reset asserted at 50 ns (the model's outputs are 0 until its first reset edge), released mid-phase-2
Vrst rst 0 PWL(0 {{ vdd }} 50n {{ vdd }} 51n 0 {{ rst_release_us }}u 0 {{ '%.6f' % (rst_release_us + 0.001) }}u {{ vdd }})
aadc [seqclk rst] [dclk drst] adcb
.model adcb adc_bridge(in_low={{ vdd / 2 }} in_high={{ vdd / 2 }})
aseq [dclk drst] [dsel1 dsel2 dsel3 dsel4 dsign dframe] seqmodel
.model seqmodel d_cosim simulation="{{ used_netlists['seq'] }}"
adac [dsel1 dsel2 dsel3 dsel4 dsign dframe] [sel1 sel2 sel3 sel4 sign frame] dacb
.model dacb dac_bridge(out_low=0 out_high={{ vdd }} t_rise=1n t_fall=1n)
{%- endmacro %}

{% macro dut() -%}
Xbq outp outn refp refn vcm clk seqclk sel1 sel2 sel3 sel4 sign ibias1 ibias2 vdd vss biquad
{%- endmacro %}

{% macro options(method='trap') -%}
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-10 S (the default 1e-12 left ngspice's timestep collapsing at a clock edge at one corner
* in three; 1e-10 S across a 1 pF integrating capacitor moves its pole by 6e-5 per clock, against
* the design's 0.038). The trapezoidal rule damped slightly (xmu 0.45; 0.5 is the plain rule):
* the plain rule rang at the switch edges and left sporadic charge errors of 1 to 2 per mille of the
* tone in the integrators and a 1.3 % amplitude error; with xmu 0.45 an 85 us run at mos_ss agreed
* with gear, with trtol 1 and with reltol 1e-4 (amplitude within 0.1 %, the same residual decay)
option method={{ method }} xtrtol=7 gmin=1e-10{{ ' xmu=0.45' if method == 'trap' else '' }}
{% if source == 'extracted' -%}
* the extracted netlist's resistor networks (2245 R, 2034 nodes of no capacitance, vss alone 1168
* nodes): the default sparse solver spent 9.2 ms a Newton iteration factoring them (0.09 ms on the
* schematic); KLU 0.9 ms, the same timepoints and iterations, waveforms within 0.5 uV to 3 us
option klu
{% endif -%}
{%- endmacro %}
