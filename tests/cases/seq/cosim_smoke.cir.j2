* B4 smoke bench: the Verilator library of the sequencer (d_cosim) between ADC and DAC bridges,
* {{ n_clocks }} clocks at {{ "%.4g" % (1e3 / period_ns) }} MHz. Rising clock edges at m * {{ period_ns }} ns
* (m = 1 .. {{ n_clocks }}); reset high at the start, low from {{ reset_assert_ns }} ns to {{ reset_release_ns }} ns.
* The clock and the six outputs are written with wrdata to {{ data_file }} for the test to read.
.options xtrtol=7
vclk clk 0 PULSE(0 {{ vdd }} {{ period_ns - 0.5 }}n 1n 1n {{ period_ns / 2 - 1 }}n {{ period_ns }}n)
vrst rst 0 PWL(0 {{ vdd }} {{ reset_assert_ns }}n {{ vdd }} {{ reset_assert_ns + 1 }}n 0 {{ reset_release_ns }}n 0 {{ reset_release_ns + 1 }}n {{ vdd }})
aadc [clk rst] [dclk drst] adc1
.model adc1 adc_bridge(in_low={{ vdd / 2 }} in_high={{ vdd / 2 }})
aseq [dclk drst] [dsel1 dsel2 dsel3 dsel4 dsign dframe] seqm
.model seqm d_cosim simulation="{{ so_path }}"
adac [dsel1 dsel2 dsel3 dsel4 dsign dframe] [sel1 sel2 sel3 sel4 sign frame] dac1
.model dac1 dac_bridge(out_low=0 out_high={{ vdd }} t_rise=1n t_fall=1n)
rl1 sel1 0 1meg
rl2 sel2 0 1meg
rl3 sel3 0 1meg
rl4 sel4 0 1meg
rl5 sign 0 1meg
rl6 frame 0 1meg
.control
set num_threads=1
tran {{ tstep_ns }}n {{ tstop_ns }}n
set wr_singlescale
set wr_vecnames
wrdata {{ data_file }} v(clk) v(sel1) v(sel2) v(sel3) v(sel4) v(sign) v(frame)
.endc
.end
