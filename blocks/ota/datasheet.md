# ota: datasheet

Written by `python3 -m oxstep datasheet --block ota --form full` from `blocks/ota/datasheet.yaml` (limits, benches, derivations) and the results under `build/ota/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block ota --form full` |
| corner set | full (45 corners) |
| git commit | 5c3257077a5bcd4c5d6dfca8531f737916b99a62 |
| date | 2026-12-18 00:17 UTC |
| figure check | PASS |
| results, schematic | `python3 -m oxstep sim --block ota --form full --jobs 6`, form full, commit 6b372a011353708f8024468f9efe328ab1589d1f, date 2026-12-17 23:52 UTC, netlist build/ota/ota.spice, benches ac, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |
| results, extracted | `python3 -m oxstep pexsim --block ota --form full --jobs 6`, form full, commit 6b372a011353708f8024468f9efe328ab1589d1f, date 2026-12-17 23:58 UTC, netlist build/ota/pex/ota_pex.spice, benches ac, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |

## Conditions

| condition | value |
|---|---|
| vdd_v | 1.2 |
| temp_c | 27 |
| corners | all 45 of cornerMOSlv x cornerCAP x cornerRES (form full); CI: the three of form short |
| vcm_v | 0.6 |
| input_common_mode_v | 0.6 |
| ibias_ua | 10.0 |
| fclk_mhz | 1.6 |
| t_phase_ns | 302.5 |
| worst_integrator | integrator 1 (feedback CD) |
| load_ac_ff_per_output | 697.7 |
| step_caps_ff | {'c_in': 300.0, 'c_f': 257.4, 'c_p_external': 30.0, 'c_l': 549.4} |
| feedback_factor | 0.4238 |
| phases | clocked benches: phi1 high at t = 0; static benches: ac, tones and dc hold phi1 high, ac_phi2 and tones_phi2 hold phi2 high |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | worst, extracted | verdict |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db | open-loop differential DC gain at balance | >= 61.6 dB | ac, ac_phi2 (\|A\| at 1 Hz; the lower of the two) | dc: slope of the open-loop DC transfer at vod = 0 | abs(value - x) <= 0.5 dB | low 62.596 at mos_sf-cap_typ-res_typ | low 63.933 at mos_sf-cap_typ-res_typ | pass |
| ugf_mhz | unity-gain frequency with the worst integrator's load C_L + C_f(1-beta), the lower of the two static clock phases | >= 17.2 MHz | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): \|vod/vid\| = 1 interpolated between the transient's tones | 0.95 <= value/x <= 1.05 | low 31.368 at mos_sf-cap_wcs-res_typ | low 26.505 at mos_sf-cap_wcs-res_typ | pass |
| phase_margin_deg | phase margin at the UGF (unity feedback, the worst case of any beta), the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): 180 deg plus the phase of vod/vid interpolated at its \|A\| = 1 | abs(value - x) <= 3 deg | low 70.772 at mos_fs-cap_bcs-res_typ | low 65.083 at mos_fs-cap_bcs-res_typ | pass |
| pm_beta_deg | phase margin of the loop gain beta*A of the worst integrator, the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 (phase at \|A\| = 1/beta) | tones (or tones_phi2): 180 deg plus the phase of vod/vid interpolated at \|A\| = 1/beta | abs(value - x) <= 3 deg | low 81.684 at mos_fs-cap_bcs-res_typ | low 78.809 at mos_fs-cap_bcs-res_typ | pass |
| settling_ns | settling of the 0.4 V differential output step to 0.1 %, worst of up and down, in the worst integrator with the CMFB clocked | <= 302.5 ns | step | ac_phi2 (the settling phase): ln(1000)/(2 pi f_beta), f_beta where \|A\| = 1/beta (linear settling only) | 0.8 <= value/x <= 1.25 | high 83.319 at mos_ss-cap_wcs-res_typ | high 98.797 at mos_ss-cap_wcs-res_typ | pass |
| slew_v_per_us | differential slew rate of the large step, worst of up and down | >= 6.7 V/us | step | design currents over load: (I_in + min(I_in, I_br))/C_Leff | 0.7 <= value/x <= 1.4 | low 16.841 at mos_fs-cap_typ-res_typ | low 13.56 at mos_sf-cap_wcs-res_typ | pass |
| swing_vpk_diff | linear swing: the smaller output level (peak differential), positive or negative, at which the incremental open-loop gain is 6 dB below its value at balance | >= 0.5 V | ac, ac_phi2 (gain at output levels; the lower of the two) | dc: incremental gain from the DC transfer sweep | abs(value - x) <= 0.05 V | low 0.51621 at mos_ff-cap_typ-res_typ | low 0.51366 at mos_ff-cap_typ-res_typ | pass |
| cm_error_mv | largest \|output common mode - vcm\| over the last clock period after 20 periods of the clocked CMFB | <= 20 mV | cmfb | cmbal: the same measure after 12 periods started from balance with the inputs where the cmfb bench's inputs end (a second transient that reaches the same periodic state from another start; it shares the simulator and the measure, so it does not check them) | 0.85 <= value/x <= 1.15 | high 8.8578 at mos_ff-cap_bcs-res_typ | high 10.013 at mos_ff-cap_bcs-res_typ | pass |
| cmfb_settle_us | time until the output common mode, sampled at the end of each phase 1, stays within 1 mV of its final value, from a 50 mV initial error | <= 10 us | cmfb | computed from the capacitors: each phase 2 leaves C2/(C1+C2) of the error; settled at the sample of period ceil(ln(e0/tol)/ln((C1+C2)/C2)) | abs(value - x) <= 0.9375 us | high 4.0475 at mos_tt-cap_typ-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | pass |
| supply_current_ua | current from the 1.2 V supply, the bench's ibias source included | <= 120 uA | supply (operating point) | supply: average over 8 clocked periods | 0.98 <= value/x <= 1.02 | high 84.518 at mos_ff-cap_typ-res_typ | high 83.415 at mos_ff-cap_typ-res_typ | pass |

## Benches

| bench | what it runs |
|---|---|
| ac | open-loop AC at the operating point held by the bench's DC loops (differential on the inputs, common mode on pin cmfb, both behind 1e9 H, drives held between the rails; where the common mode is not held, the loop is opened and its drive found by bisection); outputs loaded with C_L + C_f(1-beta) of the worst integrator; phi1 held high (the CMFB refresh capacitors C1 off the outputs); then op + AC at 1 Hz with the differential loop holding each output level of swing_targets |
| ac_phi2 | as ac with phi2 held high (C1 across C2, on the outputs: the phase in which the integrator settles) |
| tones | the open loop of ac (same loads and DC loops, phi1 high) driven by ten 1 mV differential tones at 2, 4, 6, 8, 12, 16, 24, 32, 48 and 64 MHz in one 1 us transient; vod/vid fitted at each tone over the last 500 ns (whole periods of each); \|A\| = 1 and \|A\| = 1/beta interpolated between tones (log gain and phase linear in log f) |
| tones_phi2 | as tones with phi2 held high |
| dc | open-loop DC sweep of the differential input (4 uV steps, +-8 mV) with the common mode held on pin cmfb; gain at vod = 0 and incremental gain against output level |
| step | the worst integrator's capacitors around the OTA, CMFB clocked at fclk: 0.4 V differential output step up and down at the start of phase 2; settling to 0.1 % and slew |
| cmfb | the worst integrator's capacitors around the OTA (inputs at vcm through C_in), CMFB clocked at fclk for 20 periods from an operating point whose output common mode is 50 mV above vcm; output common mode against vcm |
| supply | the same integrator; supply current at the operating point (phi1 high) and averaged over 8 periods of a clocked transient |
| cmbal | the same integrator, CMFB clocked for 12 periods from balance (output common mode at vcm) with the inputs beta x 50 mV below vcm, where the cmfb bench's inputs end; output common mode against vcm over the last period |

## Derivation of the limits

### dc_gain_db

A finite gain A moves each integrator's pole to 1 - (1-beta)/(beta A); the biquad's damping term omega0 T/Q (omega0 T = 2 pi/16) grows by the sum, so dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A = 24.0/A, and the amplitude at f0 moves with Q. Giving the finite gain 0.67 of R2's 3 %: A >= 1201 = 61.59 dB, rounded up to 61.6 dB.

### ugf_mhz

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF with the worst load >= f_cl/beta = 17.15 MHz (gm >= 2 pi UGF C_Leff = 91 uS).

### phase_margin_deg

60 deg keeps the closed loop (beta = 0.424) free of ringing and its 0.1 % settling within a few of the time constants above; held at unity feedback, which any beta < 1 only improves.

### pm_beta_deg

the margin of the loop that actually settles; not below the unity-feedback limit.

### settling_ns

Integrator 1 (feedback CD; inputs CJ at its largest level and CC; load CA): C_f 257.4 fF, C_in 300.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.424; C_L 700.6 fF, C_Leff = C_L + C_f(1-beta) = 849.0 fF; C_Leff/beta = 2003 fF. Integrator 2 (feedback CB; inputs CA and CF; load CC and the output): C_f 1274.9 fF, C_in 620.8 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.655; C_L 481.2 fF, C_Leff = C_L + C_f(1-beta) = 920.8 fF; C_Leff/beta = 1405 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD). The step must settle within one phase: t_phase = 302.5 ns. The bench step 0.4 V is the largest differential output change per phase assumed for the biquad (its 0.4 V peak tone changes by at most 2 pi/16 of its peak per clock; the 16-level input steps add to it).

### slew_v_per_us

Slewing the 0.4 V step may take 20 % of t_phase: SR >= 0.4/(0.2 * 302.5 ns) = 6.61 V/us differential.

### swing_vpk_diff

R1 wants 0.4 V peak differential; 0.1 V margin for the internal integrator's level and corners: 0.50 V. At the edge the gain is half its balance value, so the finite-gain error there is twice that of dc_gain_db.

### cm_error_mv

The block's budget: the swing margin of 0.1 V peak differential over R1's 0.4 V is 50 mV on each output; a common-mode error moves both outputs the same way and may take 40% of it: 20 mV. CMFB capacitors: a clock edge of 1.2 V coupled through C_cc onto the CMFB node moves the output common mode by C_cc VDD/(2 C2). The layout keeps C_cc (net, per clock edge) within 0.5 fF (clock tracks shielded by a supply track); giving that 20 % of the budget: 2 C2 >= 0.5 fF * 1.2 V / 4 mV, C2 >= 75.0 fF: square side 7.1 um (75.6 fF at 1.5 fF/um2, 4.0 mV at the coupling limit); C1 = C2. kT/C of 2 C2: 166 uV rms. The rest of the budget is for the switches' own charge injection and the CMFB's static error.

### cmfb_settle_us

The biquad's tone settles with its envelope time constant Q/(pi f0) = 16 us; the CMFB must recover from a start-up error well inside it: 10 us.

### supply_current_ua

The block's share of R5 (400 uA for everything laid out): 30% for each of the biquad's two OTAs, 120 uA, leaving 160 uA for B1 and the switch drivers. Design: ibias 10 uA, tail 20 uA, fold sources 2 x 15 uA, bias and replica branches.

## Design derivation

### capacitors

Biquad: the thesis's fully differential Fleischer-Laker low-pass (Practical Design of Analog Sinewave Generators, section 3.3.2 A, Table 3.10: CA 5.194, CB 12.749, CC 1, CD 2.574, CF 1.014, CJ 2; f0 = fclk/16, Q = 5, 6 dB peak), the same f0/fclk and Q as B3's; its ratios are ESTIMATES until B3 is sized. Input array (section 3.3.2 B): C_jk = CJ sin(k pi/8), k = 1..4. Unit capacitor C_u = 100 fF (estimate): the smallest array element CJ sin(pi/8) = 76.5 fF (51 um2 of cap_cmim) has a sigma of 0.13 % from the kit notes' 0.13 % pair sigma at 10x10 um (the thesis asks below 1 % step error for 70 dB); kT/C of C_u is 204 uV rms, far below a coherent FFT bin's level at -62 dBc (S2). Parasitics (estimates): 30 fF switches and wiring plus 20 fF OTA input at each virtual ground; 30 fF at each output; the CMFB capacitors C2 (always) and C1 (phase 2) add 151 fF per output; the biquad output drives an estimated 200 fF.

### worst_integrator

Integrator 1 (feedback CD; inputs CJ at its largest level and CC; load CA): C_f 257.4 fF, C_in 300.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.424; C_L 700.6 fF, C_Leff = C_L + C_f(1-beta) = 849.0 fF; C_Leff/beta = 2003 fF. Integrator 2 (feedback CB; inputs CA and CF; load CC and the output): C_f 1274.9 fF, C_in 620.8 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.655; C_L 481.2 fF, C_Leff = C_L + C_f(1-beta) = 920.8 fF; C_Leff/beta = 1405 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD).

### settling

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF with the worst load >= f_cl/beta = 17.15 MHz (gm >= 2 pi UGF C_Leff = 91 uS).

### currents

gm >= 91 uS: NMOS input pair at I_in = 10 uA each; at its density 0.83 uA/um (W/L 12/1) the measured table gives gm/Id = 19.0, so gm = 190 uS, a margin for the slow corners and for C_in,OTA; output branches I_br = 5 uA each (below I_in: the NMOS side's output resistance, set by the kit's low NMOS Early voltage, doubles; slewing up is then limited to I_br per output, enough for slew_v_per_us).

### operating_points

design current, density and gm/Id read from the measured tables (blocks/ota/device_char.json, made by blocks/ota/characterize.py: one device, W = 5 um, |Vds| = 0.3 V, mos_tt, 27 C, gm by differentiating Id(Vgs) in 5 mV steps): tail nmos 12/1 um at 20 uA, 1.67 uA/um, gm/Id 15.3; input nmos 12/1 um at 10 uA, 0.83 uA/um, gm/Id 19.0; icas nmos 6/0.5 um at 10 uA, 1.67 uA/um, gm/Id 18.4; top pmos 64/2 um at 15 uA, 0.23 uA/um, gm/Id 15.1; pcas pmos 10/1 um at 5 uA, 0.50 uA/um, gm/Id 14.6; ncas nmos 5/2 um at 5 uA, 1.00 uA/um, gm/Id 14.6; sink nmos 4/3 um at 5 uA, 1.25 uA/um, gm/Id 11.7

### topology

Topology (Practical Design of Analog Sinewave Generators, section 3.3.3: a one-stage folded cascode with dynamic SC common-mode feedback), here with an NMOS input pair folded into PMOS sources: - at 1.2 V the NMOS of this kit has a low Early voltage (about 2 to 3 V at |Vds| = 0.3 V, measured by blocks/ota/characterize.py) while the PMOS has about 5 to 6 V; folding the input pair's current into the PMOS side keeps the NMOS output branch free of the input pair's conductance, which gives the larger output resistance of the two folded-cascode variants; - the input common mode is then vcm (0.6 V), the same voltage the biquad's switches use for the output common mode, so the biquad needs one reference only. CMFB: the dynamic SC circuit of the thesis (its Figure 3.23b): sense capacitors C2 from each output to the CMFB node (gates of the NMOS output sinks), refresh capacitors C1 charged to (vcm - vbref) in phi1 and put in parallel with C2 in phi2. vbref comes from a half-scale replica of one half of the OTA (top source, input-pair and tail replicas, both cascodes, sink), so that the output common mode equals vcm when the sinks' gate sits at vbref. The CMFB node is also brought out as pin `cmfb`: it is a capacitive node with no DC path, so every DC operating point (AC and DC benches, the start of every transient here and in the biquad) needs a bench-only DC loop on it (an ideal loop behind a very large inductor: closed at DC, open at every frequency of interest and during the transient). In use it is left open.

## Values per corner: schematic

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA |
| mos_tt-cap_typ-res_typ | 63.051 (x-check 63.053, agrees) | 32.261 (x-check 32.218, agrees) | 71.265 (x-check 71.03, agrees) | 81.908 (x-check 81.874, agrees) | 79.627 (x-check 79.478, agrees) | 16.947 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 7.091 (x-check 7.0918, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_typ-res_wcs | 63.051 (x-check 63.053, agrees) | 32.261 (x-check 32.218, agrees) | 71.265 (x-check 71.03, agrees) | 81.908 (x-check 81.874, agrees) | 79.627 (x-check 79.478, agrees) | 16.947 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 7.091 (x-check 7.0918, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_typ-res_bcs | 63.051 (x-check 63.053, agrees) | 32.261 (x-check 32.218, agrees) | 71.265 (x-check 71.03, agrees) | 81.908 (x-check 81.874, agrees) | 79.627 (x-check 79.478, agrees) | 16.947 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 7.091 (x-check 7.0918, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_wcs-res_typ | 63.051 (x-check 63.053, agrees) | 31.741 (x-check 31.722, agrees) | 71.426 (x-check 71.214, agrees) | 81.983 (x-check 81.944, agrees) | 81.35 (x-check 80.796, agrees) | 16.896 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 6.5962 (x-check 6.5963, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_wcs-res_wcs | 63.051 (x-check 63.053, agrees) | 31.741 (x-check 31.722, agrees) | 71.426 (x-check 71.214, agrees) | 81.983 (x-check 81.944, agrees) | 81.35 (x-check 80.796, agrees) | 16.896 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 6.5962 (x-check 6.5963, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_wcs-res_bcs | 63.051 (x-check 63.053, agrees) | 31.741 (x-check 31.722, agrees) | 71.426 (x-check 71.214, agrees) | 81.983 (x-check 81.944, agrees) | 81.35 (x-check 80.796, agrees) | 16.896 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 6.5962 (x-check 6.5963, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_bcs-res_typ | 63.051 (x-check 63.053, agrees) | 32.793 (x-check 32.728, agrees) | 71.1 (x-check 70.844, agrees) | 81.831 (x-check 81.802, agrees) | 77.908 (x-check 78.178, agrees) | 17.145 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 7.6897 (x-check 7.6887, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_bcs-res_wcs | 63.051 (x-check 63.053, agrees) | 32.793 (x-check 32.728, agrees) | 71.1 (x-check 70.844, agrees) | 81.831 (x-check 81.802, agrees) | 77.908 (x-check 78.178, agrees) | 17.145 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 7.6897 (x-check 7.6887, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_tt-cap_bcs-res_bcs | 63.051 (x-check 63.053, agrees) | 32.793 (x-check 32.728, agrees) | 71.1 (x-check 70.844, agrees) | 81.831 (x-check 81.802, agrees) | 77.908 (x-check 78.178, agrees) | 17.145 (x-check 17.669, agrees) | 0.51849 (x-check 0.52177, agrees) | 7.6897 (x-check 7.6887, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.639 (x-check 81.64, agrees) |
| mos_ss-cap_typ-res_typ | 63.309 (x-check 63.308, agrees) | 32.007 (x-check 31.948, agrees) | 71.237 (x-check 71.058, agrees) | 81.893 (x-check 81.845, agrees) | 81.45 (x-check 80.913, agrees) | 17.041 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 6.6635 (x-check 6.6655, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_typ-res_wcs | 63.309 (x-check 63.308, agrees) | 32.007 (x-check 31.948, agrees) | 71.237 (x-check 71.058, agrees) | 81.893 (x-check 81.845, agrees) | 81.45 (x-check 80.913, agrees) | 17.041 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 6.6635 (x-check 6.6655, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_typ-res_bcs | 63.309 (x-check 63.308, agrees) | 32.007 (x-check 31.948, agrees) | 71.237 (x-check 71.058, agrees) | 81.893 (x-check 81.845, agrees) | 81.45 (x-check 80.913, agrees) | 17.041 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 6.6635 (x-check 6.6655, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_wcs-res_typ | 63.309 (x-check 63.308, agrees) | 31.593 (x-check 31.546, agrees) | 71.4 (x-check 71.245, agrees) | 81.97 (x-check 81.918, agrees) | 83.319 (x-check 82.214, agrees) | 16.881 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 6.2236 (x-check 6.226, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_wcs-res_wcs | 63.309 (x-check 63.308, agrees) | 31.593 (x-check 31.546, agrees) | 71.4 (x-check 71.245, agrees) | 81.97 (x-check 81.918, agrees) | 83.319 (x-check 82.214, agrees) | 16.881 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 6.2236 (x-check 6.226, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_wcs-res_bcs | 63.309 (x-check 63.308, agrees) | 31.593 (x-check 31.546, agrees) | 71.4 (x-check 71.245, agrees) | 81.97 (x-check 81.918, agrees) | 83.319 (x-check 82.214, agrees) | 16.881 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 6.2236 (x-check 6.226, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_bcs-res_typ | 63.309 (x-check 63.308, agrees) | 32.444 (x-check 32.37, agrees) | 71.072 (x-check 70.869, agrees) | 81.814 (x-check 81.773, agrees) | 79.589 (x-check 79.622, agrees) | 17.209 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 7.1945 (x-check 7.1959, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_bcs-res_wcs | 63.309 (x-check 63.308, agrees) | 32.444 (x-check 32.37, agrees) | 71.072 (x-check 70.869, agrees) | 81.814 (x-check 81.773, agrees) | 79.589 (x-check 79.622, agrees) | 17.209 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 7.1945 (x-check 7.1959, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ss-cap_bcs-res_bcs | 63.309 (x-check 63.308, agrees) | 32.444 (x-check 32.37, agrees) | 71.072 (x-check 70.869, agrees) | 81.814 (x-check 81.773, agrees) | 79.589 (x-check 79.622, agrees) | 17.209 (x-check 17.669, agrees) | 0.52184 (x-check 0.52534, agrees) | 7.1945 (x-check 7.1959, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.989 (x-check 78.99, agrees) |
| mos_ff-cap_typ-res_typ | 62.758 (x-check 62.76, agrees) | 33.028 (x-check 32.957, agrees) | 71.239 (x-check 70.973, agrees) | 81.913 (x-check 81.894, agrees) | 78.481 (x-check 77.583, agrees) | 17.381 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 8.127 (x-check 8.1224, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.519, agrees) |
| mos_ff-cap_typ-res_wcs | 62.758 (x-check 62.76, agrees) | 33.028 (x-check 32.957, agrees) | 71.239 (x-check 70.973, agrees) | 81.913 (x-check 81.894, agrees) | 78.481 (x-check 77.583, agrees) | 17.381 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 8.127 (x-check 8.1224, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.519, agrees) |
| mos_ff-cap_typ-res_bcs | 62.758 (x-check 62.76, agrees) | 33.028 (x-check 32.957, agrees) | 71.239 (x-check 70.973, agrees) | 81.913 (x-check 81.894, agrees) | 78.481 (x-check 77.583, agrees) | 17.381 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 8.127 (x-check 8.1224, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.519, agrees) |
| mos_ff-cap_wcs-res_typ | 62.758 (x-check 62.76, agrees) | 32.484 (x-check 32.433, agrees) | 71.412 (x-check 71.153, agrees) | 81.987 (x-check 81.963, agrees) | 80.121 (x-check 78.877, agrees) | 17.082 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 7.5232 (x-check 7.5202, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.518, agrees) |
| mos_ff-cap_wcs-res_wcs | 62.758 (x-check 62.76, agrees) | 32.484 (x-check 32.433, agrees) | 71.412 (x-check 71.153, agrees) | 81.987 (x-check 81.963, agrees) | 80.121 (x-check 78.877, agrees) | 17.082 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 7.5232 (x-check 7.5202, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.518, agrees) |
| mos_ff-cap_wcs-res_bcs | 62.758 (x-check 62.76, agrees) | 32.484 (x-check 32.433, agrees) | 71.412 (x-check 71.153, agrees) | 81.987 (x-check 81.963, agrees) | 80.121 (x-check 78.877, agrees) | 17.082 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 7.5232 (x-check 7.5202, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.518, agrees) |
| mos_ff-cap_bcs-res_typ | 62.758 (x-check 62.76, agrees) | 33.583 (x-check 33.5, agrees) | 71.064 (x-check 70.79, agrees) | 81.838 (x-check 81.824, agrees) | 76.842 (x-check 76.186, agrees) | 17.699 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 8.8578 (x-check 8.8512, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.519, agrees) |
| mos_ff-cap_bcs-res_wcs | 62.758 (x-check 62.76, agrees) | 33.583 (x-check 33.5, agrees) | 71.064 (x-check 70.79, agrees) | 81.838 (x-check 81.824, agrees) | 76.842 (x-check 76.186, agrees) | 17.699 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 8.8578 (x-check 8.8512, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.519, agrees) |
| mos_ff-cap_bcs-res_bcs | 62.758 (x-check 62.76, agrees) | 33.583 (x-check 33.5, agrees) | 71.064 (x-check 70.79, agrees) | 81.838 (x-check 81.824, agrees) | 76.842 (x-check 76.186, agrees) | 17.699 (x-check 17.669, agrees) | 0.51621 (x-check 0.51927, agrees) | 8.8578 (x-check 8.8512, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.518 (x-check 84.519, agrees) |
| mos_sf-cap_typ-res_typ | 62.596 (x-check 62.597, agrees) | 31.858 (x-check 31.835, agrees) | 71.558 (x-check 71.354, agrees) | 82.049 (x-check 82.009, agrees) | 80.861 (x-check 80.46, agrees) | 17.127 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 6.545 (x-check 6.5471, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_typ-res_wcs | 62.596 (x-check 62.597, agrees) | 31.858 (x-check 31.835, agrees) | 71.558 (x-check 71.354, agrees) | 82.049 (x-check 82.009, agrees) | 80.861 (x-check 80.46, agrees) | 17.127 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 6.545 (x-check 6.5471, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_typ-res_bcs | 62.596 (x-check 62.597, agrees) | 31.858 (x-check 31.835, agrees) | 71.558 (x-check 71.354, agrees) | 82.049 (x-check 82.009, agrees) | 80.861 (x-check 80.46, agrees) | 17.127 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 6.545 (x-check 6.5471, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_wcs-res_typ | 62.596 (x-check 62.597, agrees) | 31.368 (x-check 31.342, agrees) | 71.718 (x-check 71.537, agrees) | 82.125 (x-check 82.079, agrees) | 82.59 (x-check 81.811, agrees) | 16.907 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 6.1002 (x-check 6.1026, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_wcs-res_wcs | 62.596 (x-check 62.597, agrees) | 31.368 (x-check 31.342, agrees) | 71.718 (x-check 71.537, agrees) | 82.125 (x-check 82.079, agrees) | 82.59 (x-check 81.811, agrees) | 16.907 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 6.1002 (x-check 6.1026, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_wcs-res_bcs | 62.596 (x-check 62.597, agrees) | 31.368 (x-check 31.342, agrees) | 71.718 (x-check 71.537, agrees) | 82.125 (x-check 82.079, agrees) | 82.59 (x-check 81.811, agrees) | 16.907 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 6.1002 (x-check 6.1026, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_bcs-res_typ | 62.596 (x-check 62.597, agrees) | 32.39 (x-check 32.342, agrees) | 71.396 (x-check 71.169, agrees) | 81.973 (x-check 81.938, agrees) | 79.137 (x-check 79.128, agrees) | 17.236 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 7.0834 (x-check 7.0842, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_bcs-res_wcs | 62.596 (x-check 62.597, agrees) | 32.39 (x-check 32.342, agrees) | 71.396 (x-check 71.169, agrees) | 81.973 (x-check 81.938, agrees) | 79.137 (x-check 79.128, agrees) | 17.236 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 7.0834 (x-check 7.0842, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_sf-cap_bcs-res_bcs | 62.596 (x-check 62.597, agrees) | 32.39 (x-check 32.342, agrees) | 71.396 (x-check 71.169, agrees) | 81.973 (x-check 81.938, agrees) | 79.137 (x-check 79.128, agrees) | 17.236 (x-check 17.669, agrees) | 0.51899 (x-check 0.52227, agrees) | 7.0834 (x-check 7.0842, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.479 (x-check 81.48, agrees) |
| mos_fs-cap_typ-res_typ | 63.487 (x-check 63.487, agrees) | 32.711 (x-check 32.648, agrees) | 70.951 (x-check 70.691, agrees) | 81.761 (x-check 81.734, agrees) | 78.586 (x-check 78.401, agrees) | 16.841 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 7.9626 (x-check 7.9602, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.836, agrees) |
| mos_fs-cap_typ-res_wcs | 63.487 (x-check 63.487, agrees) | 32.711 (x-check 32.648, agrees) | 70.951 (x-check 70.691, agrees) | 81.761 (x-check 81.734, agrees) | 78.586 (x-check 78.401, agrees) | 16.841 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 7.9626 (x-check 7.9602, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.836, agrees) |
| mos_fs-cap_typ-res_bcs | 63.487 (x-check 63.487, agrees) | 32.711 (x-check 32.648, agrees) | 70.951 (x-check 70.691, agrees) | 81.761 (x-check 81.734, agrees) | 78.586 (x-check 78.401, agrees) | 16.841 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 7.9626 (x-check 7.9602, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.836, agrees) |
| mos_fs-cap_wcs-res_typ | 63.487 (x-check 63.487, agrees) | 32.19 (x-check 32.15, agrees) | 71.122 (x-check 70.875, agrees) | 81.837 (x-check 81.805, agrees) | 80.307 (x-check 79.684, agrees) | 16.886 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 7.4112 (x-check 7.4103, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.836, agrees) |
| mos_fs-cap_wcs-res_wcs | 63.487 (x-check 63.487, agrees) | 32.19 (x-check 32.15, agrees) | 71.122 (x-check 70.875, agrees) | 81.837 (x-check 81.805, agrees) | 80.307 (x-check 79.684, agrees) | 16.886 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 7.4112 (x-check 7.4103, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.836, agrees) |
| mos_fs-cap_wcs-res_bcs | 63.487 (x-check 63.487, agrees) | 32.19 (x-check 32.15, agrees) | 71.122 (x-check 70.875, agrees) | 81.837 (x-check 81.805, agrees) | 80.307 (x-check 79.684, agrees) | 16.886 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 7.4112 (x-check 7.4103, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.836, agrees) |
| mos_fs-cap_bcs-res_typ | 63.487 (x-check 63.487, agrees) | 33.245 (x-check 33.167, agrees) | 70.772 (x-check 70.505, agrees) | 81.684 (x-check 81.663, agrees) | 76.865 (x-check 77.051, agrees) | 17.117 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 8.6302 (x-check 8.6261, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.837, agrees) |
| mos_fs-cap_bcs-res_wcs | 63.487 (x-check 63.487, agrees) | 33.245 (x-check 33.167, agrees) | 70.772 (x-check 70.505, agrees) | 81.684 (x-check 81.663, agrees) | 76.865 (x-check 77.051, agrees) | 17.117 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 8.6302 (x-check 8.6261, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.837, agrees) |
| mos_fs-cap_bcs-res_bcs | 63.487 (x-check 63.487, agrees) | 33.245 (x-check 33.167, agrees) | 70.772 (x-check 70.505, agrees) | 81.684 (x-check 81.663, agrees) | 76.865 (x-check 77.051, agrees) | 17.117 (x-check 17.669, agrees) | 0.51844 (x-check 0.52176, agrees) | 8.6302 (x-check 8.6261, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.836 (x-check 81.837, agrees) |
| worst | low 62.596 at mos_sf-cap_typ-res_typ | low 31.368 at mos_sf-cap_wcs-res_typ | low 70.772 at mos_fs-cap_bcs-res_typ | low 81.684 at mos_fs-cap_bcs-res_typ | high 83.319 at mos_ss-cap_wcs-res_typ | low 16.841 at mos_fs-cap_typ-res_typ | low 0.51621 at mos_ff-cap_typ-res_typ | high 8.8578 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 84.518 at mos_ff-cap_typ-res_typ |

## Values per corner: extracted

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA |
| mos_tt-cap_typ-res_typ | 64.354 (x-check 64.355, agrees) | 27.147 (x-check 27.072, agrees) | 65.702 (x-check 65.655, agrees) | 79.124 (x-check 79.031, agrees) | 93.122 (x-check 93.624, agrees) | 13.707 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 8.5874 (x-check 8.6367, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_typ-res_wcs | 64.354 (x-check 64.355, agrees) | 27.147 (x-check 27.072, agrees) | 65.702 (x-check 65.655, agrees) | 79.124 (x-check 79.031, agrees) | 93.122 (x-check 93.624, agrees) | 13.707 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 8.5874 (x-check 8.6367, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_typ-res_bcs | 64.354 (x-check 64.355, agrees) | 27.147 (x-check 27.072, agrees) | 65.702 (x-check 65.655, agrees) | 79.124 (x-check 79.031, agrees) | 93.122 (x-check 93.624, agrees) | 13.707 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 8.5874 (x-check 8.6367, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_wcs-res_typ | 64.354 (x-check 64.355, agrees) | 26.824 (x-check 26.748, agrees) | 65.875 (x-check 65.819, agrees) | 79.212 (x-check 79.122, agrees) | 94.995 (x-check 94.97, agrees) | 13.591 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 8.0236 (x-check 8.0724, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_wcs-res_wcs | 64.354 (x-check 64.355, agrees) | 26.824 (x-check 26.748, agrees) | 65.875 (x-check 65.819, agrees) | 79.212 (x-check 79.122, agrees) | 94.995 (x-check 94.97, agrees) | 13.591 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 8.0236 (x-check 8.0724, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_wcs-res_bcs | 64.354 (x-check 64.355, agrees) | 26.824 (x-check 26.748, agrees) | 65.875 (x-check 65.819, agrees) | 79.212 (x-check 79.122, agrees) | 94.995 (x-check 94.97, agrees) | 13.591 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 8.0236 (x-check 8.0724, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_bcs-res_typ | 64.354 (x-check 64.355, agrees) | 27.476 (x-check 27.408, agrees) | 65.527 (x-check 65.489, agrees) | 79.036 (x-check 78.939, agrees) | 91.231 (x-check 92.294, agrees) | 13.838 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 9.267 (x-check 9.3167, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_bcs-res_wcs | 64.354 (x-check 64.355, agrees) | 27.476 (x-check 27.408, agrees) | 65.527 (x-check 65.489, agrees) | 79.036 (x-check 78.939, agrees) | 91.231 (x-check 92.294, agrees) | 13.838 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 9.267 (x-check 9.3167, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_tt-cap_bcs-res_bcs | 64.354 (x-check 64.355, agrees) | 27.476 (x-check 27.408, agrees) | 65.527 (x-check 65.489, agrees) | 79.036 (x-check 78.939, agrees) | 91.231 (x-check 92.294, agrees) | 13.838 (x-check 17.669, agrees) | 0.51597 (x-check 0.51893, agrees) | 9.267 (x-check 9.3167, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.63 (x-check 80.631, agrees) |
| mos_ss-cap_typ-res_typ | 64.536 (x-check 64.536, agrees) | 27.576 (x-check 27.458, agrees) | 65.574 (x-check 65.499, agrees) | 79.048 (x-check 78.961, agrees) | 96.552 (x-check 94.712, agrees) | 13.991 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 8.2846 (x-check 8.3385, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_typ-res_wcs | 64.536 (x-check 64.536, agrees) | 27.576 (x-check 27.458, agrees) | 65.574 (x-check 65.499, agrees) | 79.048 (x-check 78.961, agrees) | 96.552 (x-check 94.712, agrees) | 13.991 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 8.2846 (x-check 8.3385, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_typ-res_bcs | 64.536 (x-check 64.536, agrees) | 27.576 (x-check 27.458, agrees) | 65.574 (x-check 65.499, agrees) | 79.048 (x-check 78.961, agrees) | 96.552 (x-check 94.712, agrees) | 13.991 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 8.2846 (x-check 8.3385, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_wcs-res_typ | 64.536 (x-check 64.536, agrees) | 27.345 (x-check 27.218, agrees) | 65.751 (x-check 65.667, agrees) | 79.138 (x-check 79.055, agrees) | 98.797 (x-check 95.974, agrees) | 13.886 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 7.7624 (x-check 7.8158, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_wcs-res_wcs | 64.536 (x-check 64.536, agrees) | 27.345 (x-check 27.218, agrees) | 65.751 (x-check 65.667, agrees) | 79.138 (x-check 79.055, agrees) | 98.797 (x-check 95.974, agrees) | 13.886 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 7.7624 (x-check 7.8158, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_wcs-res_bcs | 64.536 (x-check 64.536, agrees) | 27.345 (x-check 27.218, agrees) | 65.751 (x-check 65.667, agrees) | 79.138 (x-check 79.055, agrees) | 98.797 (x-check 95.974, agrees) | 13.886 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 7.7624 (x-check 7.8158, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_bcs-res_typ | 64.536 (x-check 64.536, agrees) | 27.815 (x-check 27.708, agrees) | 65.395 (x-check 65.33, agrees) | 78.957 (x-check 78.867, agrees) | 94.286 (x-check 93.459, agrees) | 14.097 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 8.9134 (x-check 8.9679, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_bcs-res_wcs | 64.536 (x-check 64.536, agrees) | 27.815 (x-check 27.708, agrees) | 65.395 (x-check 65.33, agrees) | 78.957 (x-check 78.867, agrees) | 94.286 (x-check 93.459, agrees) | 14.097 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 8.9134 (x-check 8.9679, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ss-cap_bcs-res_bcs | 64.536 (x-check 64.536, agrees) | 27.815 (x-check 27.708, agrees) | 65.395 (x-check 65.33, agrees) | 78.957 (x-check 78.867, agrees) | 94.286 (x-check 93.459, agrees) | 14.097 (x-check 17.669, agrees) | 0.5193 (x-check 0.5226, agrees) | 8.9134 (x-check 8.9679, agrees) | 4.0475 (x-check 4.0475, agrees) | 78.057 (x-check 78.058, agrees) |
| mos_ff-cap_typ-res_typ | 64.149 (x-check 64.151, agrees) | 27.646 (x-check 27.585, agrees) | 65.801 (x-check 65.809, agrees) | 79.199 (x-check 79.097, agrees) | 91.852 (x-check 91.376, agrees) | 13.908 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 9.2401 (x-check 9.2821, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.415, agrees) |
| mos_ff-cap_typ-res_wcs | 64.149 (x-check 64.151, agrees) | 27.646 (x-check 27.585, agrees) | 65.801 (x-check 65.809, agrees) | 79.199 (x-check 79.097, agrees) | 91.852 (x-check 91.376, agrees) | 13.908 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 9.2401 (x-check 9.2821, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.415, agrees) |
| mos_ff-cap_typ-res_bcs | 64.149 (x-check 64.151, agrees) | 27.646 (x-check 27.585, agrees) | 65.801 (x-check 65.809, agrees) | 79.199 (x-check 79.097, agrees) | 91.852 (x-check 91.376, agrees) | 13.908 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 9.2401 (x-check 9.2821, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.415, agrees) |
| mos_ff-cap_wcs-res_typ | 64.149 (x-check 64.151, agrees) | 27.298 (x-check 27.228, agrees) | 65.986 (x-check 65.969, agrees) | 79.284 (x-check 79.186, agrees) | 93.565 (x-check 92.678, agrees) | 13.733 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 8.5999 (x-check 8.6418, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.415, agrees) |
| mos_ff-cap_wcs-res_wcs | 64.149 (x-check 64.151, agrees) | 27.298 (x-check 27.228, agrees) | 65.986 (x-check 65.969, agrees) | 79.284 (x-check 79.186, agrees) | 93.565 (x-check 92.678, agrees) | 13.733 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 8.5999 (x-check 8.6418, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.415, agrees) |
| mos_ff-cap_wcs-res_bcs | 64.149 (x-check 64.151, agrees) | 27.298 (x-check 27.228, agrees) | 65.986 (x-check 65.969, agrees) | 79.284 (x-check 79.186, agrees) | 93.565 (x-check 92.678, agrees) | 13.733 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 8.5999 (x-check 8.6418, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.415, agrees) |
| mos_ff-cap_bcs-res_typ | 64.149 (x-check 64.151, agrees) | 28.001 (x-check 27.952, agrees) | 65.615 (x-check 65.605, agrees) | 79.106 (x-check 79.008, agrees) | 90.128 (x-check 90.09, agrees) | 13.774 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 10.013 (x-check 10.055, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.416, agrees) |
| mos_ff-cap_bcs-res_wcs | 64.149 (x-check 64.151, agrees) | 28.001 (x-check 27.952, agrees) | 65.615 (x-check 65.605, agrees) | 79.106 (x-check 79.008, agrees) | 90.128 (x-check 90.09, agrees) | 13.774 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 10.013 (x-check 10.055, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.416, agrees) |
| mos_ff-cap_bcs-res_bcs | 64.149 (x-check 64.151, agrees) | 28.001 (x-check 27.952, agrees) | 65.615 (x-check 65.605, agrees) | 79.106 (x-check 79.008, agrees) | 90.128 (x-check 90.09, agrees) | 13.774 (x-check 17.669, agrees) | 0.51366 (x-check 0.51632, agrees) | 10.013 (x-check 10.055, agrees) | 4.0475 (x-check 4.0475, agrees) | 83.415 (x-check 83.416, agrees) |
| mos_sf-cap_typ-res_typ | 63.933 (x-check 63.934, agrees) | 26.829 (x-check 26.755, agrees) | 66.13 (x-check 66.072, agrees) | 79.347 (x-check 79.259, agrees) | 95.054 (x-check 94.81, agrees) | 13.679 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 8.2174 (x-check 8.2679, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_typ-res_wcs | 63.933 (x-check 63.934, agrees) | 26.829 (x-check 26.755, agrees) | 66.13 (x-check 66.072, agrees) | 79.347 (x-check 79.259, agrees) | 95.054 (x-check 94.81, agrees) | 13.679 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 8.2174 (x-check 8.2679, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_typ-res_bcs | 63.933 (x-check 63.934, agrees) | 26.829 (x-check 26.755, agrees) | 66.13 (x-check 66.072, agrees) | 79.347 (x-check 79.259, agrees) | 95.054 (x-check 94.81, agrees) | 13.679 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 8.2174 (x-check 8.2679, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_wcs-res_typ | 63.933 (x-check 63.934, agrees) | 26.505 (x-check 26.433, agrees) | 66.303 (x-check 66.235, agrees) | 79.434 (x-check 79.349, agrees) | 96.892 (x-check 96.193, agrees) | 13.56 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 7.6807 (x-check 7.7306, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_wcs-res_wcs | 63.933 (x-check 63.934, agrees) | 26.505 (x-check 26.433, agrees) | 66.303 (x-check 66.235, agrees) | 79.434 (x-check 79.349, agrees) | 96.892 (x-check 96.193, agrees) | 13.56 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 7.6807 (x-check 7.7306, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_wcs-res_bcs | 63.933 (x-check 63.934, agrees) | 26.505 (x-check 26.433, agrees) | 66.303 (x-check 66.235, agrees) | 79.434 (x-check 79.349, agrees) | 96.892 (x-check 96.193, agrees) | 13.56 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 7.6807 (x-check 7.7306, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_bcs-res_typ | 63.933 (x-check 63.934, agrees) | 27.161 (x-check 27.089, agrees) | 65.956 (x-check 65.907, agrees) | 79.259 (x-check 79.168, agrees) | 93.203 (x-check 93.445, agrees) | 13.822 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 8.8646 (x-check 8.9155, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_bcs-res_wcs | 63.933 (x-check 63.934, agrees) | 27.161 (x-check 27.089, agrees) | 65.956 (x-check 65.907, agrees) | 79.259 (x-check 79.168, agrees) | 93.203 (x-check 93.445, agrees) | 13.822 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 8.8646 (x-check 8.9155, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_sf-cap_bcs-res_bcs | 63.933 (x-check 63.934, agrees) | 27.161 (x-check 27.089, agrees) | 65.956 (x-check 65.907, agrees) | 79.259 (x-check 79.168, agrees) | 93.203 (x-check 93.445, agrees) | 13.822 (x-check 17.669, agrees) | 0.51654 (x-check 0.51953, agrees) | 8.8646 (x-check 8.9155, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.472 (x-check 80.473, agrees) |
| mos_fs-cap_typ-res_typ | 64.761 (x-check 64.761, agrees) | 27.48 (x-check 27.411, agrees) | 65.267 (x-check 65.234, agrees) | 78.898 (x-check 78.798, agrees) | 90.811 (x-check 92.331, agrees) | 13.705 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 9.1 (x-check 9.1471, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_typ-res_wcs | 64.761 (x-check 64.761, agrees) | 27.48 (x-check 27.411, agrees) | 65.267 (x-check 65.234, agrees) | 78.898 (x-check 78.798, agrees) | 90.811 (x-check 92.331, agrees) | 13.705 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 9.1 (x-check 9.1471, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_typ-res_bcs | 64.761 (x-check 64.761, agrees) | 27.48 (x-check 27.411, agrees) | 65.267 (x-check 65.234, agrees) | 78.898 (x-check 78.798, agrees) | 90.811 (x-check 92.331, agrees) | 13.705 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 9.1 (x-check 9.1471, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_wcs-res_typ | 64.761 (x-check 64.761, agrees) | 27.157 (x-check 27.083, agrees) | 65.441 (x-check 65.399, agrees) | 78.986 (x-check 78.89, agrees) | 92.724 (x-check 93.64, agrees) | 13.588 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 8.4963 (x-check 8.5432, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_wcs-res_wcs | 64.761 (x-check 64.761, agrees) | 27.157 (x-check 27.083, agrees) | 65.441 (x-check 65.399, agrees) | 78.986 (x-check 78.89, agrees) | 92.724 (x-check 93.64, agrees) | 13.588 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 8.4963 (x-check 8.5432, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_wcs-res_bcs | 64.761 (x-check 64.761, agrees) | 27.157 (x-check 27.083, agrees) | 65.441 (x-check 65.399, agrees) | 78.986 (x-check 78.89, agrees) | 92.724 (x-check 93.64, agrees) | 13.588 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 8.4963 (x-check 8.5432, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_bcs-res_typ | 64.761 (x-check 64.761, agrees) | 27.811 (x-check 27.751, agrees) | 65.083 (x-check 65.067, agrees) | 78.809 (x-check 78.706, agrees) | 88.873 (x-check 91.037, agrees) | 13.836 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 9.8274 (x-check 9.875, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_bcs-res_wcs | 64.761 (x-check 64.761, agrees) | 27.811 (x-check 27.751, agrees) | 65.083 (x-check 65.067, agrees) | 78.809 (x-check 78.706, agrees) | 88.873 (x-check 91.037, agrees) | 13.836 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 9.8274 (x-check 9.875, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| mos_fs-cap_bcs-res_bcs | 64.761 (x-check 64.761, agrees) | 27.811 (x-check 27.751, agrees) | 65.083 (x-check 65.067, agrees) | 78.809 (x-check 78.706, agrees) | 88.873 (x-check 91.037, agrees) | 13.836 (x-check 17.669, agrees) | 0.51582 (x-check 0.51881, agrees) | 9.8274 (x-check 9.875, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.822 (x-check 80.823, agrees) |
| worst | low 63.933 at mos_sf-cap_typ-res_typ | low 26.505 at mos_sf-cap_wcs-res_typ | low 65.083 at mos_fs-cap_bcs-res_typ | low 78.809 at mos_fs-cap_bcs-res_typ | high 98.797 at mos_ss-cap_wcs-res_typ | low 13.56 at mos_sf-cap_wcs-res_typ | low 0.51366 at mos_ff-cap_typ-res_typ | high 10.013 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 83.415 at mos_ff-cap_typ-res_typ |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |

## Layout

![ota layout](ota_layout.png)

