# ota: datasheet

Written by `python3 -m oxstep datasheet --block ota --form full` from `blocks/ota/datasheet.yaml` (limits, benches, derivations) and the results under `build/ota/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block ota --form full` |
| corner set | full (45 corners) |
| git commit | d74699067ba8bb86239502165c83b297b92944ca |
| date | 2026-12-18 14:25 UTC |
| figure check | PASS |
| results, schematic | `python3 -m oxstep sim --block ota --form full --jobs 3`, form full, commit 593626335ce51ca440ffa1822e59df6ba60a233f, date 2026-12-18 13:16 UTC, netlist build/ota/ota.spice, benches ac, ac_iref, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |
| results, extracted | `python3 -m oxstep pexsim --block ota --form full --jobs 3`, form full, commit 593626335ce51ca440ffa1822e59df6ba60a233f, date 2026-12-18 13:32 UTC, netlist build/ota/pex/ota_pex.spice, benches ac, ac_iref, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |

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
| load_ac_ff_per_output | 841.2 |
| step_caps_ff | {'c_in': 568.98, 'c_f': 1073.05, 'c_p_external': 30.0, 'c_l': 448.69} |
| feedback_factor | 0.6342 |
| phases | clocked benches: phi1 high at t = 0; static benches: ac, tones and dc hold phi1 high, ac_phi2 and tones_phi2 hold phi2 high |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | worst, extracted | verdict |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db | open-loop differential DC gain at balance | >= 61.6 dB (need >= 56.2 dB) | ac, ac_phi2 (\|A\| at 1 Hz; the lower of the two) | dc: slope of the open-loop DC transfer at vod = 0 | abs(value - x) <= 0.5 dB | low 62.385 at mos_sf-cap_typ-res_typ | low 63.441 at mos_sf-cap_typ-res_typ | pass |
| ugf_mhz | unity-gain frequency with the worst integrator's load C_L + C_f(1-beta), the lower of the two static clock phases | >= 17.2 MHz (need >= 11.5 MHz) | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): \|vod/vid\| = 1 interpolated between the transient's tones | 0.95 <= value/x <= 1.05 | low 27.279 at mos_sf-cap_wcs-res_typ | low 23.58 at mos_sf-cap_wcs-res_typ | pass |
| phase_margin_deg | phase margin at the UGF (unity feedback, the worst case of any beta), the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): 180 deg plus the phase of vod/vid interpolated at its \|A\| = 1 | abs(value - x) <= 3 deg | low 73.613 at mos_fs-cap_bcs-res_typ | low 68.222 at mos_fs-cap_bcs-res_typ | pass |
| pm_beta_deg | phase margin of the loop gain beta*A of the worst integrator, the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 (phase at \|A\| = 1/beta) | tones (or tones_phi2): 180 deg plus the phase of vod/vid interpolated at \|A\| = 1/beta | abs(value - x) <= 3 deg | low 79.49 at mos_fs-cap_bcs-res_typ | low 75.732 at mos_fs-cap_bcs-res_typ | pass |
| settling_ns | settling of the 0.4 V differential output step to 0.1 %, worst of up and down, in the worst integrator with the CMFB clocked (the input edge first moves the output the other way, so the output runs about 0.67 V; the 0.1 % band is of that run) | <= 302.5 ns | step | ac_phi2 (the settling phase) with the design slew current and the load the step sees: the netlist's own capacitance at the virtual grounds and the outputs (capacitor elements on inp/inn and outp/outn, the coupling between the two sides twice; none in the schematic netlist) lowers beta to beta' and raises the load to C' = C_L + C_out + C_f(1-beta'); f_beta (\|A\| = 1/beta) scaled by beta'/beta and the AC bench's load over C'; tau = 1/s1, s1 the slower pole of the closed loop of w_c/(s (1 + s/p2)), p2 = w_beta/tan(90 deg - pm_beta) from the phase margin at f_beta; the input step first moves the output the other way by y (capacitive division), so the step runs V + y = 0.4 V + y and its band is 0.1 % of that; it slews at SR = I/C' until its error is SR tau, then settles linearly: t = (V + y - SR tau)/SR + tau ln(SR tau/(0.001 (V + y))) | 0.8 <= value/x <= 1.25 | high 72.956 at mos_ff-cap_wcs-res_typ | high 99.476 at mos_ss-cap_wcs-res_typ | pass |
| slew_v_per_us | differential slew rate of the large step, worst of up and down | >= 6.7 V/us | step | design currents over load: (I_in + min(I_in, I_br))/C_Leff | 0.7 <= value/x <= 1.4 | low 16.841 at mos_ff-cap_typ-res_typ | low 15.131 at mos_ff-cap_bcs-res_typ | pass |
| swing_vpk_diff | linear swing: the smaller output level (peak differential), positive or negative, at which the incremental open-loop gain is 6 dB below its value at balance | >= 0.5 V | ac, ac_phi2 (gain at output levels; the lower of the two) | dc: incremental gain from the DC transfer sweep | abs(value - x) <= 0.05 V | low 0.55187 at mos_ff-cap_typ-res_typ | low 0.54986 at mos_ff-cap_typ-res_typ | pass |
| cm_error_mv | largest \|output common mode - vcm\| over the last clock period after 20 periods of the clocked CMFB | <= 20 mV | cmfb | cmbal: the same measure after 12 periods started from balance with the inputs where the cmfb bench's inputs end (a second transient that reaches the same periodic state from another start; it shares the simulator and the measure, so it does not check them) | 0.85 <= value/x <= 1.15 | high 9.2662 at mos_fs-cap_bcs-res_typ | high 10.553 at mos_ff-cap_bcs-res_typ | pass |
| cmfb_settle_us | time until the output common mode, sampled at the end of each phase 1, stays within 1 mV of its final value, from a 50 mV initial error | <= 10 us | cmfb | computed from the capacitors: each phase 2 leaves C2/(C1+C2) of the error; settled at the sample of period ceil(ln(e0/tol)/ln((C1+C2)/C2)) | abs(value - x) <= 0.9375 us | high 4.0475 at mos_tt-cap_typ-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | pass |
| supply_current_ua | current from the 1.2 V supply, the bench's ibias source included | <= 120 uA | supply (operating point) | supply: average over 8 clocked periods | 0.98 <= value/x <= 1.02 | high 85.296 at mos_ff-cap_typ-res_typ | high 84.173 at mos_ff-cap_typ-res_typ | pass |
| dc_gain_db_iref | open-loop differential DC gain at balance, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 61.6 dB (need >= 56.2 dB) | ac_iref (\|A\| at 1 Hz) | ac (phase 1, the ideal source): the same gain | abs(value - x) <= 1 dB | low 62.275 at mos_sf-cap_typ-res_wcs | low 63.302 at mos_sf-cap_typ-res_wcs | pass |
| ugf_mhz_iref | unity-gain frequency with the worst integrator's load, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 17.2 MHz (need >= 11.5 MHz) | ac_iref | ac (phase 1, the ideal source): the same UGF | 0.8 <= value/x <= 1.25 | low 27.388 at mos_ss-cap_wcs-res_wcs | low 24.704 at mos_ss-cap_wcs-res_wcs | pass |
| phase_margin_deg_iref | phase margin at the UGF (unity feedback), phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 60 deg | ac_iref | ac (phase 1, the ideal source): the same phase margin | abs(value - x) <= 3 deg | low 73.224 at mos_fs-cap_bcs-res_bcs | low 67.716 at mos_fs-cap_bcs-res_bcs | pass |
| pm_beta_deg_iref | phase margin of the worst integrator's loop gain beta*A, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 60 deg | ac_iref (phase at \|A\| = 1/beta) | ac (phase 1, the ideal source): the same phase margin | abs(value - x) <= 3 deg | low 79.228 at mos_fs-cap_bcs-res_bcs | low 75.386 at mos_fs-cap_bcs-res_bcs | pass |
| swing_vpk_diff_iref | linear swing (output level at which the incremental open-loop gain is 6 dB below its value at balance), phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 0.5 V | ac_iref (gain at output levels) | ac (phase 1, the ideal source): the same swing | abs(value - x) <= 0.05 V | low 0.52713 at mos_ff-cap_typ-res_bcs | low 0.52448 at mos_ff-cap_typ-res_bcs | pass |
| supply_current_ua_iref | current the OTA takes from the 1.2 V supply at the operating point (phase 1 high): its vdd pin plus its ibias current from B1 (as the ideal benches count their source); B1's own current left out; pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | <= 120 uA | ac_iref (0 V ammeters on the OTA's vdd pin and on iout1) | supply (the ideal source): its operating point's supply current | 0.8 <= value/x <= 1.25 | high 95.159 at mos_ff-cap_typ-res_bcs | high 93.597 at mos_ff-cap_typ-res_bcs | pass |

## Needs beside the limits

A need is what a user of the block needs; the limit beside it does not change. The figure check judges the limit; the need is judged here over the same values.

| id | limit | need | by | worst, schematic | worst, extracted | need verdict |
|---|---|---|---|---|---|---|
| dc_gain_db | >= 61.6 dB | >= 56.2 dB | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 62.385 at mos_sf-cap_typ-res_typ | low 63.441 at mos_sf-cap_typ-res_typ | met at 90 of 90 |
| ugf_mhz | >= 17.2 MHz | >= 11.5 MHz | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 27.279 at mos_sf-cap_wcs-res_typ | low 23.58 at mos_sf-cap_wcs-res_typ | met at 90 of 90 |
| dc_gain_db_iref | >= 61.6 dB | >= 56.2 dB | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 62.275 at mos_sf-cap_typ-res_wcs | low 63.302 at mos_sf-cap_typ-res_wcs | met at 90 of 90 |
| ugf_mhz_iref | >= 17.2 MHz | >= 11.5 MHz | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 27.388 at mos_ss-cap_wcs-res_wcs | low 24.704 at mos_ss-cap_wcs-res_wcs | met at 90 of 90 |

## Benches

| bench | what it runs |
|---|---|
| ac | open-loop AC at the operating point held by the bench's DC loops (differential on the inputs, common mode on pin cmfb, both behind 1e9 H, drives held between the rails; where the common mode is not held, the loop is opened and its drive found by bisection); outputs loaded with C_L + C_f(1-beta) of the worst integrator; phi1 held high (the CMFB refresh capacitors C1 off the outputs); then op + AC at 1 Hz with the differential loop holding each output level of swing_targets |
| ac_phi2 | as ac with phi2 held high (C1 across C2, on the outputs: the phase in which the integrator settles) |
| tones | the open loop of ac (same loads and DC loops, phi1 high) driven by ten 1 mV differential tones at 2, 4, 6, 8, 12, 16, 24, 32, 48 and 64 MHz in one 1 us transient; vod/vid fitted at each tone over the last 500 ns (whole periods of each); \|A\| = 1 and \|A\| = 1/beta interpolated between tones (log gain and phase linear in log f) |
| tones_phi2 | as tones with phi2 held high |
| ac_iref | as ac (phi1 held high, same loads and DC loops) with the OTA's ibias pin fed by B1's output iout1 (blocks/iref, the netlist of the same source, on the bench's vdd and vss) in place of the ideal source; B1's iout2 into a diode-connected NMOS of the OTA's ibias diode size; 0 V ammeters on both outputs and the OTA's vdd pin |
| dc | open-loop DC sweep of the differential input (4 uV steps, +-8 mV) with the common mode held on pin cmfb; gain at vod = 0 and incremental gain against output level |
| step | the worst integrator's capacitors around the OTA, CMFB clocked at fclk: 0.4 V differential output step up and down at the start of phase 2; settling to 0.1 % and slew |
| cmfb | the worst integrator's capacitors around the OTA (inputs at vcm through C_in), CMFB clocked at fclk for 20 periods from an operating point whose output common mode is 50 mV above vcm; output common mode against vcm |
| supply | the same integrator; supply current at the operating point (phi1 high) and averaged over 8 periods of a clocked transient |
| cmbal | the same integrator, CMFB clocked for 12 periods from balance (output common mode at vcm) with the inputs beta x 50 mV below vcm, where the cmfb bench's inputs end; output common mode against vcm over the last period |

## Derivation of the limits

### dc_gain_db

A finite gain A moves each integrator's pole to 1 - (1-beta)/(beta A); the biquad's damping term omega0 T/Q (omega0 T = 2 pi/16) grows by the sum, so dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A, and the amplitude at f0 moves with Q; the finite gain gets 0.67 of R2's 3 %. Limit (the first derivation, before B3 was sized: Table 3.10's ratios unscaled, C_u 100 fF, beta 0.4238 and 0.6552): 24.0/A, A >= 1201 = 61.59 dB, rounded up to 61.6 dB; it does not change. The biquad's need (B3's drawn capacitors, beta 0.6342 and 0.7001): 12.8/A, A >= 640 = 56.12 dB, 56.2 dB, below the limit.

Need >= 56.2 dB (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A with B3's drawn capacitors (beta 0.6342 and 0.7001 for integrators 1 and 2 in phase 2): 12.8/A; the finite gain's 0.67 of R2's 3 %: A >= 640 = 56.12 dB, rounded up to 56.2 dB.

### ugf_mhz

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz. Limit (the first derivation, before B3 was sized: worst integrator 1 of Table 3.10's ratios, beta 0.4238, C_Leff 849.0 fF): UGF with the worst load >= f_cl/beta = 17.15 MHz, rounded up to 17.2 MHz (gm >= 2 pi UGF C_Leff = 91 uS); it does not change. The biquad's need (B3's drawn capacitors: integrator 1 (feedback CD), beta 0.6342, C_Leff 992.5 fF): UGF >= 11.46 MHz, rounded up to 11.5 MHz (gm >= 71 uS), below the limit.

Need >= 11.5 MHz (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): The worst integrator with B3's drawn capacitors, integrator 1 (feedback CD): beta = 0.6342, C_Leff = 992.5 fF; settling to 0.1 % in half of t_phase = 302.5 ns needs tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF >= f_cl/beta = 11.46 MHz, rounded up to 11.5 MHz (gm >= 71 uS).

### phase_margin_deg

60 deg keeps the closed loop (beta = 0.634) free of ringing and its 0.1 % settling within a few of the time constants above; held at unity feedback, which any beta < 1 only improves.

### pm_beta_deg

the margin of the loop that actually settles; not below the unity-feedback limit.

### settling_ns

Integrator 1 in phase 2 (feedback CD; at its virtual ground CJ at its largest level and CA; load CC into integrator 2, whose virtual ground is taken as ground): C_f 1073.1 fF, C_in 569.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.634; C_L 599.9 fF, C_Leff = C_L + C_f(1-beta) = 992.5 fF; C_Leff/beta = 1565 fF. Integrator 2 in phase 2 (feedback CB with CF beside it; at its virtual ground CC; load the output): C_f 1094.1 fF, C_in 418.7 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.700; C_L 381.2 fF, C_Leff = C_L + C_f(1-beta) = 709.4 fF; C_Leff/beta = 1013 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD). Integrator 2 in phase 1, holding V2 while CA samples it (feedback CB; nothing switched to its virtual ground; load CA, the output and C2): C_f 1013.4 fF, C_in 0.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.953; C_L 716.8 fF, C_Leff = C_L + C_f(1-beta) = 764.4 fF; C_Leff/beta = 802 fF: faster than the worst, so the phase-2 budget holds it. The step must settle within one phase: t_phase = 302.5 ns. The bench step 0.4 V is the largest differential output change per phase assumed for the biquad (its 0.4 V peak tone changes by at most 2 pi/16 of its peak per clock; the 16-level input steps add to it).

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

### dc_gain_db_iref

the OTA's own limit for the same quantity (the dc_gain_db entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

Need >= 56.2 dB (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A with B3's drawn capacitors (beta 0.6342 and 0.7001 for integrators 1 and 2 in phase 2): 12.8/A; the finite gain's 0.67 of R2's 3 %: A >= 640 = 56.12 dB, rounded up to 56.2 dB.

### ugf_mhz_iref

the OTA's own limit for the same quantity (the ugf_mhz entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

Need >= 11.5 MHz (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): The worst integrator with B3's drawn capacitors, integrator 1 (feedback CD): beta = 0.6342, C_Leff = 992.5 fF; settling to 0.1 % in half of t_phase = 302.5 ns needs tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF >= f_cl/beta = 11.46 MHz, rounded up to 11.5 MHz (gm >= 71 uS).

### phase_margin_deg_iref

the OTA's own limit for the same quantity (the phase_margin_deg entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

### pm_beta_deg_iref

the OTA's own limit for the same quantity (the pm_beta_deg entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

### swing_vpk_diff_iref

the OTA's own limit for the same quantity (the swing_vpk_diff entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

### supply_current_ua_iref

the OTA's own limit for the same quantity (the supply_current_ua entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

## Design derivation

### capacitors

Biquad: B3 as sized by blocks/biquad/sizing.py, the fully differential Fleischer-Laker low-pass of blocks/biquad/filter_design.py (Practical Design of Analog Sinewave Generators, section 3.3.2 A: f0 = fclk/16, Q = 5, 6 dB at f0), its ratios after dynamic-range scaling (CD and CC times 5.306): CA 5.210, CB 12.842, CC 5.306, CD 13.598, CF 1.022, CJ 2.000. Unit capacitor C_u = 78.9 fF (B3's: the smallest 7.2 um square cap_cmim that keeps the kT/C noise within its budget per FFT bin); drawn per side (kit model, typical, fF): CA 411.2, CB 1013.4, CC 418.7, CD 1073.1, CF 80.7, CJ 157.8 (CJ: the largest branch CJ4). Input array (section 3.3.2 B): C_jk = CJ sin(k pi/8), k = 1..4; the smallest, CJ1 = 60.4 fF (40 um2 of cap_cmim), has a sigma of 0.15 % from the kit notes' 0.13 % pair sigma at 10x10 um (the thesis asks below 1 % step error for 70 dB); kT/C of C_u is 229 uV rms. Parasitics, still estimates: 30 fF switches and wiring plus 20 fF OTA input at each virtual ground; 30 fF at each output; the biquad output drives an estimated 200 fF. The CMFB capacitors in the OTA's cell, C2 (always) and C1 (phase 2), add 151 fF per output. These capacitors load the benches and give the biquad's need. The limits of dc_gain_db and ugf_mhz come from the budget's first derivation, made before B3 was sized, and do not change: Table 3.10's ratios unscaled (CA 5.194, CB 12.749, CC 1, CD 2.574, CF 1.014, CJ 2), C_u 100 fF and an assumed topology (integrator 1: feedback CD, inputs CJ and CC, load CA; integrator 2: feedback CB, inputs CA and CF, load CC and the output), the same parasitic estimates; integrator 1 beta 0.4238, C_L 700.6 fF, C_Leff 849.0 fF, C_Leff/beta 2003 fF (the worst); integrator 2 beta 0.6552: UGF >= 17.15 MHz (limit 17.2 MHz), gm >= 91 uS, gain >= 61.6 dB (limit 61.6 dB). With B3's drawn capacitors the biquad needs UGF >= 11.46 MHz and gain >= 56.2 dB: the limits hold both.

### worst_integrator

Integrator 1 in phase 2 (feedback CD; at its virtual ground CJ at its largest level and CA; load CC into integrator 2, whose virtual ground is taken as ground): C_f 1073.1 fF, C_in 569.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.634; C_L 599.9 fF, C_Leff = C_L + C_f(1-beta) = 992.5 fF; C_Leff/beta = 1565 fF. Integrator 2 in phase 2 (feedback CB with CF beside it; at its virtual ground CC; load the output): C_f 1094.1 fF, C_in 418.7 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.700; C_L 381.2 fF, C_Leff = C_L + C_f(1-beta) = 709.4 fF; C_Leff/beta = 1013 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD). Integrator 2 in phase 1, holding V2 while CA samples it (feedback CB; nothing switched to its virtual ground; load CA, the output and C2): C_f 1013.4 fF, C_in 0.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.953; C_L 716.8 fF, C_Leff = C_L + C_f(1-beta) = 764.4 fF; C_Leff/beta = 802 fF: faster than the worst, so the phase-2 budget holds it.

### settling

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz. Limit (the first derivation, before B3 was sized: worst integrator 1 of Table 3.10's ratios, beta 0.4238, C_Leff 849.0 fF): UGF with the worst load >= f_cl/beta = 17.15 MHz, rounded up to 17.2 MHz (gm >= 2 pi UGF C_Leff = 91 uS); it does not change. The biquad's need (B3's drawn capacitors: integrator 1 (feedback CD), beta 0.6342, C_Leff 992.5 fF): UGF >= 11.46 MHz, rounded up to 11.5 MHz (gm >= 71 uS), below the limit.

### currents

gm >= 91 uS (the UGF limit's; the biquad needs 71 uS): NMOS input pair at I_in = 10 uA each; at its density 0.83 uA/um (W/L 12/1) the measured table gives gm/Id = 19.0, so gm = 190 uS, a margin for the slow corners and for C_in,OTA; output branches I_br = 5 uA each (below I_in: the NMOS side's output resistance, set by the kit's low NMOS Early voltage, doubles; slewing up is then limited to I_br per output, enough for slew_v_per_us).

### operating_points

design current, density and gm/Id read from the measured tables (blocks/ota/device_char.json, made by blocks/ota/characterize.py: one device, W = 5 um, |Vds| = 0.3 V, mos_tt, 27 C, gm by differentiating Id(Vgs) in 5 mV steps): tail nmos 12/1 um at 20 uA, 1.67 uA/um, gm/Id 15.3; input nmos 12/1 um at 10 uA, 0.83 uA/um, gm/Id 19.0; icas nmos 6/0.5 um at 10 uA, 1.67 uA/um, gm/Id 18.4; top pmos 64/2 um at 15 uA, 0.23 uA/um, gm/Id 15.1; pcas pmos 10/1 um at 5 uA, 0.50 uA/um, gm/Id 14.6; ncas nmos 8/2 um at 5 uA, 0.62 uA/um, gm/Id 17.1; sink nmos 8/3 um at 5 uA, 0.62 uA/um, gm/Id 15.0

### topology

Topology (Practical Design of Analog Sinewave Generators, section 3.3.3: a one-stage folded cascode with dynamic SC common-mode feedback), here with an NMOS input pair folded into PMOS sources: - at 1.2 V the NMOS of this kit has a low Early voltage (about 2 to 3 V at |Vds| = 0.3 V, measured by blocks/ota/characterize.py) while the PMOS has about 5 to 6 V; folding the input pair's current into the PMOS side keeps the NMOS output branch free of the input pair's conductance, which gives the larger output resistance of the two folded-cascode variants; - the input common mode is then vcm (0.6 V), the same voltage the biquad's switches use for the output common mode, so the biquad needs one reference only. CMFB: the dynamic SC circuit of the thesis (its Figure 3.23b): sense capacitors C2 from each output to the CMFB node (gates of the NMOS output sinks), refresh capacitors C1 charged to (vcm - vbref) in phi1 and put in parallel with C2 in phi2. vbref comes from a half-scale replica of one half of the OTA (top source, input-pair and tail replicas, both cascodes, sink), so that the output common mode equals vcm when the sinks' gate sits at vbref. The CMFB node is also brought out as pin `cmfb`: it is a capacitive node with no DC path, so every DC operating point (AC and DC benches, the start of every transient here and in the biquad) needs a bench-only DC loop on it (an ideal loop behind a very large inductor: closed at DC, open at every frequency of interest and during the transient). In use it is left open.

## Values per corner: schematic

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua | dc_gain_db_iref | ugf_mhz_iref | phase_margin_deg_iref | pm_beta_deg_iref | swing_vpk_diff_iref | supply_current_ua_iref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.5 MHz) | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.5 MHz) | >= 60 deg | >= 60 deg | >= 0.5 V | <= 120 uA |
| mos_tt-cap_typ-res_typ | 62.8 (x-check 62.801, agrees) | 27.955 (x-check 27.923, agrees) | 74.002 (x-check 73.933, agrees) | 79.747 (x-check 79.558, agrees) | 70.809 (x-check 73.354, agrees) | 17.359 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.7902 (x-check 7.7843, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.807 (x-check 62.801, agrees) | 30.378 (x-check 30.227, agrees) | 73.979 (x-check 74.002, agrees) | 79.732 (x-check 79.747, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_tt-cap_typ-res_wcs | 62.8 (x-check 62.801, agrees) | 27.955 (x-check 27.923, agrees) | 74.002 (x-check 73.933, agrees) | 79.747 (x-check 79.558, agrees) | 70.809 (x-check 73.354, agrees) | 17.359 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.7902 (x-check 7.7843, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.719 (x-check 62.801, agrees) | 28.405 (x-check 30.227, agrees) | 74.312 (x-check 74.002, agrees) | 79.942 (x-check 79.747, agrees) | 0.56609 (x-check 0.5534, agrees) | 76.179 (x-check 82.653, agrees) |
| mos_tt-cap_typ-res_bcs | 62.8 (x-check 62.801, agrees) | 27.955 (x-check 27.923, agrees) | 74.002 (x-check 73.933, agrees) | 79.747 (x-check 79.558, agrees) | 70.809 (x-check 73.354, agrees) | 17.359 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.7902 (x-check 7.7843, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.882 (x-check 62.801, agrees) | 32.652 (x-check 30.227, agrees) | 73.632 (x-check 74.002, agrees) | 79.498 (x-check 79.747, agrees) | 0.53026 (x-check 0.5534, agrees) | 91.792 (x-check 82.653, agrees) |
| mos_tt-cap_wcs-res_typ | 62.8 (x-check 62.801, agrees) | 27.59 (x-check 27.544, agrees) | 74.124 (x-check 74.047, agrees) | 79.826 (x-check 79.641, agrees) | 72.467 (x-check 74.184, agrees) | 17.558 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.2728 (x-check 7.268, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.807 (x-check 62.801, agrees) | 30.145 (x-check 29.994, agrees) | 74.1 (x-check 74.124, agrees) | 79.811 (x-check 79.826, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_tt-cap_wcs-res_wcs | 62.8 (x-check 62.801, agrees) | 27.59 (x-check 27.544, agrees) | 74.124 (x-check 74.047, agrees) | 79.826 (x-check 79.641, agrees) | 72.467 (x-check 74.184, agrees) | 17.558 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.2728 (x-check 7.268, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.719 (x-check 62.801, agrees) | 28.174 (x-check 29.994, agrees) | 74.437 (x-check 74.124, agrees) | 80.025 (x-check 79.826, agrees) | 0.56609 (x-check 0.5534, agrees) | 76.179 (x-check 82.653, agrees) |
| mos_tt-cap_wcs-res_bcs | 62.8 (x-check 62.801, agrees) | 27.59 (x-check 27.544, agrees) | 74.124 (x-check 74.047, agrees) | 79.826 (x-check 79.641, agrees) | 72.467 (x-check 74.184, agrees) | 17.558 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.2728 (x-check 7.268, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.882 (x-check 62.801, agrees) | 32.392 (x-check 29.994, agrees) | 73.76 (x-check 74.124, agrees) | 79.582 (x-check 79.826, agrees) | 0.53026 (x-check 0.5534, agrees) | 91.792 (x-check 82.653, agrees) |
| mos_tt-cap_bcs-res_typ | 62.8 (x-check 62.801, agrees) | 28.345 (x-check 28.316, agrees) | 73.879 (x-check 73.818, agrees) | 79.667 (x-check 79.475, agrees) | 69.061 (x-check 72.476, agrees) | 17.147 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 8.4118 (x-check 8.4041, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.807 (x-check 62.801, agrees) | 30.613 (x-check 30.462, agrees) | 73.857 (x-check 73.879, agrees) | 79.653 (x-check 79.667, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_tt-cap_bcs-res_wcs | 62.8 (x-check 62.801, agrees) | 28.345 (x-check 28.316, agrees) | 73.879 (x-check 73.818, agrees) | 79.667 (x-check 79.475, agrees) | 69.061 (x-check 72.476, agrees) | 17.147 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 8.4118 (x-check 8.4041, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.719 (x-check 62.801, agrees) | 28.64 (x-check 30.462, agrees) | 74.185 (x-check 73.879, agrees) | 79.859 (x-check 79.667, agrees) | 0.56609 (x-check 0.5534, agrees) | 76.179 (x-check 82.653, agrees) |
| mos_tt-cap_bcs-res_bcs | 62.8 (x-check 62.801, agrees) | 28.345 (x-check 28.316, agrees) | 73.879 (x-check 73.818, agrees) | 79.667 (x-check 79.475, agrees) | 69.061 (x-check 72.476, agrees) | 17.147 (x-check 15.114, agrees) | 0.5534 (x-check 0.55452, agrees) | 8.4118 (x-check 8.4041, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.882 (x-check 62.801, agrees) | 32.915 (x-check 30.462, agrees) | 73.503 (x-check 73.879, agrees) | 79.414 (x-check 79.667, agrees) | 0.53026 (x-check 0.5534, agrees) | 91.792 (x-check 82.653, agrees) |
| mos_ss-cap_typ-res_typ | 62.893 (x-check 62.894, agrees) | 27.634 (x-check 27.58, agrees) | 73.983 (x-check 73.892, agrees) | 79.728 (x-check 79.545, agrees) | 69.048 (x-check 74.736, agrees) | 17.649 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.9952 (x-check 6.9906, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.891 (x-check 62.895, agrees) | 29.495 (x-check 29.59, agrees) | 73.999 (x-check 73.983, agrees) | 79.737 (x-check 79.728, agrees) | 0.55676 (x-check 0.55611, agrees) | 79.726 (x-check 80.067, agrees) |
| mos_ss-cap_typ-res_wcs | 62.893 (x-check 62.894, agrees) | 27.634 (x-check 27.58, agrees) | 73.983 (x-check 73.892, agrees) | 79.728 (x-check 79.545, agrees) | 69.048 (x-check 74.736, agrees) | 17.649 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.9952 (x-check 6.9906, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.806 (x-check 62.895, agrees) | 27.596 (x-check 29.59, agrees) | 74.316 (x-check 73.983, agrees) | 79.953 (x-check 79.728, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ss-cap_typ-res_bcs | 62.893 (x-check 62.894, agrees) | 27.634 (x-check 27.58, agrees) | 73.983 (x-check 73.892, agrees) | 79.728 (x-check 79.545, agrees) | 69.048 (x-check 74.736, agrees) | 17.649 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.9952 (x-check 6.9906, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.962 (x-check 62.895, agrees) | 31.662 (x-check 29.59, agrees) | 73.682 (x-check 73.983, agrees) | 79.523 (x-check 79.728, agrees) | 0.53667 (x-check 0.55611, agrees) | 87.963 (x-check 80.067, agrees) |
| mos_ss-cap_wcs-res_typ | 62.893 (x-check 62.894, agrees) | 27.324 (x-check 27.259, agrees) | 74.107 (x-check 74.008, agrees) | 79.809 (x-check 79.629, agrees) | 71.411 (x-check 75.647, agrees) | 17.828 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.567 (x-check 6.5631, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.891 (x-check 62.895, agrees) | 29.263 (x-check 29.358, agrees) | 74.123 (x-check 74.107, agrees) | 79.818 (x-check 79.809, agrees) | 0.55676 (x-check 0.55611, agrees) | 79.726 (x-check 80.067, agrees) |
| mos_ss-cap_wcs-res_wcs | 62.893 (x-check 62.894, agrees) | 27.324 (x-check 27.259, agrees) | 74.107 (x-check 74.008, agrees) | 79.809 (x-check 79.629, agrees) | 71.411 (x-check 75.647, agrees) | 17.828 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.567 (x-check 6.5631, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.806 (x-check 62.895, agrees) | 27.388 (x-check 29.358, agrees) | 74.433 (x-check 74.107, agrees) | 80.029 (x-check 79.809, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ss-cap_wcs-res_bcs | 62.893 (x-check 62.894, agrees) | 27.324 (x-check 27.259, agrees) | 74.107 (x-check 74.008, agrees) | 79.809 (x-check 79.629, agrees) | 71.411 (x-check 75.647, agrees) | 17.828 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.567 (x-check 6.5631, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.962 (x-check 62.895, agrees) | 31.425 (x-check 29.358, agrees) | 73.802 (x-check 74.107, agrees) | 79.609 (x-check 79.809, agrees) | 0.53667 (x-check 0.55611, agrees) | 87.963 (x-check 80.067, agrees) |
| mos_ss-cap_bcs-res_typ | 62.893 (x-check 62.894, agrees) | 27.957 (x-check 27.917, agrees) | 73.859 (x-check 73.775, agrees) | 79.646 (x-check 79.46, agrees) | 66.297 (x-check 73.83, agrees) | 17.442 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 7.5077 (x-check 7.5025, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.891 (x-check 62.895, agrees) | 29.73 (x-check 29.824, agrees) | 73.874 (x-check 73.859, agrees) | 79.656 (x-check 79.646, agrees) | 0.55676 (x-check 0.55611, agrees) | 79.726 (x-check 80.067, agrees) |
| mos_ss-cap_bcs-res_wcs | 62.893 (x-check 62.894, agrees) | 27.957 (x-check 27.917, agrees) | 73.859 (x-check 73.775, agrees) | 79.646 (x-check 79.46, agrees) | 66.297 (x-check 73.83, agrees) | 17.442 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 7.5077 (x-check 7.5025, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.806 (x-check 62.895, agrees) | 27.805 (x-check 29.824, agrees) | 74.198 (x-check 73.859, agrees) | 79.876 (x-check 79.646, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ss-cap_bcs-res_bcs | 62.893 (x-check 62.894, agrees) | 27.957 (x-check 27.917, agrees) | 73.859 (x-check 73.775, agrees) | 79.646 (x-check 79.46, agrees) | 66.297 (x-check 73.83, agrees) | 17.442 (x-check 15.114, agrees) | 0.55611 (x-check 0.55794, agrees) | 7.5077 (x-check 7.5025, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.962 (x-check 62.895, agrees) | 31.924 (x-check 29.824, agrees) | 73.549 (x-check 73.859, agrees) | 79.436 (x-check 79.646, agrees) | 0.53667 (x-check 0.55611, agrees) | 87.963 (x-check 80.067, agrees) |
| mos_ff-cap_typ-res_typ | 62.692 (x-check 62.694, agrees) | 28.567 (x-check 28.529, agrees) | 74.008 (x-check 73.962, agrees) | 79.758 (x-check 79.563, agrees) | 71.638 (x-check 72.222, agrees) | 16.841 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 8.5262 (x-check 8.5172, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.706 (x-check 62.694, agrees) | 31.192 (x-check 30.924, agrees) | 73.969 (x-check 74.008, agrees) | 79.734 (x-check 79.758, agrees) | 0.55012 (x-check 0.55187, agrees) | 86.32 (x-check 85.296, agrees) |
| mos_ff-cap_typ-res_wcs | 62.692 (x-check 62.694, agrees) | 28.567 (x-check 28.529, agrees) | 74.008 (x-check 73.962, agrees) | 79.758 (x-check 79.563, agrees) | 71.638 (x-check 72.222, agrees) | 16.841 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 8.5262 (x-check 8.5172, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.61 (x-check 62.694, agrees) | 29.203 (x-check 30.924, agrees) | 74.285 (x-check 74.008, agrees) | 79.932 (x-check 79.758, agrees) | 0.56341 (x-check 0.55187, agrees) | 79.06 (x-check 85.296, agrees) |
| mos_ff-cap_typ-res_bcs | 62.692 (x-check 62.694, agrees) | 28.567 (x-check 28.529, agrees) | 74.008 (x-check 73.962, agrees) | 79.758 (x-check 79.563, agrees) | 71.638 (x-check 72.222, agrees) | 16.841 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 8.5262 (x-check 8.5172, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.788 (x-check 62.694, agrees) | 33.574 (x-check 30.924, agrees) | 73.598 (x-check 74.008, agrees) | 79.484 (x-check 79.758, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| mos_ff-cap_wcs-res_typ | 62.692 (x-check 62.694, agrees) | 28.15 (x-check 28.128, agrees) | 74.127 (x-check 74.074, agrees) | 79.836 (x-check 79.644, agrees) | 72.956 (x-check 73.034, agrees) | 17.04 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 7.9194 (x-check 7.9119, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.706 (x-check 62.694, agrees) | 30.959 (x-check 30.691, agrees) | 74.087 (x-check 74.127, agrees) | 79.811 (x-check 79.836, agrees) | 0.55012 (x-check 0.55187, agrees) | 86.32 (x-check 85.296, agrees) |
| mos_ff-cap_wcs-res_wcs | 62.692 (x-check 62.694, agrees) | 28.15 (x-check 28.128, agrees) | 74.127 (x-check 74.074, agrees) | 79.836 (x-check 79.644, agrees) | 72.956 (x-check 73.034, agrees) | 17.04 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 7.9194 (x-check 7.9119, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.61 (x-check 62.694, agrees) | 28.97 (x-check 30.691, agrees) | 74.409 (x-check 74.127, agrees) | 80.013 (x-check 79.836, agrees) | 0.56341 (x-check 0.55187, agrees) | 79.06 (x-check 85.296, agrees) |
| mos_ff-cap_wcs-res_bcs | 62.692 (x-check 62.694, agrees) | 28.15 (x-check 28.128, agrees) | 74.127 (x-check 74.074, agrees) | 79.836 (x-check 79.644, agrees) | 72.956 (x-check 73.034, agrees) | 17.04 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 7.9194 (x-check 7.9119, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.788 (x-check 62.694, agrees) | 33.313 (x-check 30.691, agrees) | 73.723 (x-check 74.127, agrees) | 79.566 (x-check 79.836, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| mos_ff-cap_bcs-res_typ | 62.692 (x-check 62.694, agrees) | 28.996 (x-check 28.942, agrees) | 73.888 (x-check 73.85, agrees) | 79.68 (x-check 79.482, agrees) | 70.296 (x-check 71.424, agrees) | 16.977 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.2561 (x-check 9.2452, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.706 (x-check 62.694, agrees) | 31.428 (x-check 31.16, agrees) | 73.849 (x-check 73.888, agrees) | 79.647 (x-check 79.68, agrees) | 0.55012 (x-check 0.55187, agrees) | 86.32 (x-check 85.296, agrees) |
| mos_ff-cap_bcs-res_wcs | 62.692 (x-check 62.694, agrees) | 28.996 (x-check 28.942, agrees) | 73.888 (x-check 73.85, agrees) | 79.68 (x-check 79.482, agrees) | 70.296 (x-check 71.424, agrees) | 16.977 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.2561 (x-check 9.2452, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.61 (x-check 62.694, agrees) | 29.438 (x-check 31.16, agrees) | 74.161 (x-check 73.888, agrees) | 79.851 (x-check 79.68, agrees) | 0.56341 (x-check 0.55187, agrees) | 79.06 (x-check 85.296, agrees) |
| mos_ff-cap_bcs-res_bcs | 62.692 (x-check 62.694, agrees) | 28.996 (x-check 28.942, agrees) | 73.888 (x-check 73.85, agrees) | 79.68 (x-check 79.482, agrees) | 70.296 (x-check 71.424, agrees) | 16.977 (x-check 15.114, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.2561 (x-check 9.2452, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.788 (x-check 62.694, agrees) | 33.837 (x-check 31.16, agrees) | 73.471 (x-check 73.888, agrees) | 79.401 (x-check 79.68, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| mos_sf-cap_typ-res_typ | 62.385 (x-check 62.385, agrees) | 27.645 (x-check 27.6, agrees) | 74.259 (x-check 74.179, agrees) | 79.918 (x-check 79.735, agrees) | 70.647 (x-check 73.989, agrees) | 17.394 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.0232 (x-check 7.0187, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.388 (x-check 62.386, agrees) | 29.935 (x-check 29.885, agrees) | 74.251 (x-check 74.259, agrees) | 79.912 (x-check 79.918, agrees) | 0.55473 (x-check 0.55507, agrees) | 82.752 (x-check 82.564, agrees) |
| mos_sf-cap_typ-res_wcs | 62.385 (x-check 62.385, agrees) | 27.645 (x-check 27.6, agrees) | 74.259 (x-check 74.179, agrees) | 79.918 (x-check 79.735, agrees) | 70.647 (x-check 73.989, agrees) | 17.394 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.0232 (x-check 7.0187, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.275 (x-check 62.386, agrees) | 27.98 (x-check 29.885, agrees) | 74.585 (x-check 74.259, agrees) | 80.131 (x-check 79.918, agrees) | 0.56875 (x-check 0.55507, agrees) | 75.758 (x-check 82.564, agrees) |
| mos_sf-cap_typ-res_bcs | 62.385 (x-check 62.385, agrees) | 27.645 (x-check 27.6, agrees) | 74.259 (x-check 74.179, agrees) | 79.918 (x-check 79.735, agrees) | 70.647 (x-check 73.989, agrees) | 17.394 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.0232 (x-check 7.0187, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.489 (x-check 62.386, agrees) | 32.165 (x-check 29.885, agrees) | 73.915 (x-check 74.259, agrees) | 79.686 (x-check 79.918, agrees) | 0.53372 (x-check 0.55507, agrees) | 91.265 (x-check 82.564, agrees) |
| mos_sf-cap_wcs-res_typ | 62.385 (x-check 62.385, agrees) | 27.279 (x-check 27.224, agrees) | 74.38 (x-check 74.293, agrees) | 79.996 (x-check 79.817, agrees) | 72.321 (x-check 74.815, agrees) | 17.591 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.574 (x-check 6.57, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.388 (x-check 62.386, agrees) | 29.702 (x-check 29.652, agrees) | 74.372 (x-check 74.38, agrees) | 79.991 (x-check 79.996, agrees) | 0.55473 (x-check 0.55507, agrees) | 82.752 (x-check 82.564, agrees) |
| mos_sf-cap_wcs-res_wcs | 62.385 (x-check 62.385, agrees) | 27.279 (x-check 27.224, agrees) | 74.38 (x-check 74.293, agrees) | 79.996 (x-check 79.817, agrees) | 72.321 (x-check 74.815, agrees) | 17.591 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.574 (x-check 6.57, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.275 (x-check 62.386, agrees) | 27.772 (x-check 29.652, agrees) | 74.698 (x-check 74.38, agrees) | 80.212 (x-check 79.996, agrees) | 0.56875 (x-check 0.55507, agrees) | 75.758 (x-check 82.564, agrees) |
| mos_sf-cap_wcs-res_bcs | 62.385 (x-check 62.385, agrees) | 27.279 (x-check 27.224, agrees) | 74.38 (x-check 74.293, agrees) | 79.996 (x-check 79.817, agrees) | 72.321 (x-check 74.815, agrees) | 17.591 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.574 (x-check 6.57, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.489 (x-check 62.386, agrees) | 31.905 (x-check 29.652, agrees) | 74.043 (x-check 74.38, agrees) | 79.77 (x-check 79.996, agrees) | 0.53372 (x-check 0.55507, agrees) | 91.265 (x-check 82.564, agrees) |
| mos_sf-cap_bcs-res_typ | 62.385 (x-check 62.385, agrees) | 28.019 (x-check 27.989, agrees) | 74.137 (x-check 74.065, agrees) | 79.838 (x-check 79.652, agrees) | 68.883 (x-check 73.144, agrees) | 17.189 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.5658 (x-check 7.5604, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.388 (x-check 62.386, agrees) | 30.17 (x-check 30.12, agrees) | 74.129 (x-check 74.137, agrees) | 79.833 (x-check 79.838, agrees) | 0.55473 (x-check 0.55507, agrees) | 82.752 (x-check 82.564, agrees) |
| mos_sf-cap_bcs-res_wcs | 62.385 (x-check 62.385, agrees) | 28.019 (x-check 27.989, agrees) | 74.137 (x-check 74.065, agrees) | 79.838 (x-check 79.652, agrees) | 68.883 (x-check 73.144, agrees) | 17.189 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.5658 (x-check 7.5604, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.275 (x-check 62.386, agrees) | 28.191 (x-check 30.12, agrees) | 74.47 (x-check 74.137, agrees) | 80.048 (x-check 79.838, agrees) | 0.56875 (x-check 0.55507, agrees) | 75.758 (x-check 82.564, agrees) |
| mos_sf-cap_bcs-res_bcs | 62.385 (x-check 62.385, agrees) | 28.019 (x-check 27.989, agrees) | 74.137 (x-check 74.065, agrees) | 79.838 (x-check 79.652, agrees) | 68.883 (x-check 73.144, agrees) | 17.189 (x-check 15.114, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.5658 (x-check 7.5604, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.566, agrees) | 62.489 (x-check 62.386, agrees) | 32.428 (x-check 30.12, agrees) | 73.786 (x-check 74.137, agrees) | 79.602 (x-check 79.838, agrees) | 0.53372 (x-check 0.55507, agrees) | 91.265 (x-check 82.564, agrees) |
| mos_fs-cap_typ-res_typ | 63.203 (x-check 63.207, agrees) | 28.306 (x-check 28.28, agrees) | 73.736 (x-check 73.678, agrees) | 79.57 (x-check 79.375, agrees) | 71.108 (x-check 72.605, agrees) | 17.248 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.5623 (x-check 8.5538, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.212 (x-check 63.207, agrees) | 30.79 (x-check 30.606, agrees) | 73.709 (x-check 73.736, agrees) | 79.553 (x-check 79.57, agrees) | 0.55102 (x-check 0.55224, agrees) | 83.433 (x-check 82.745, agrees) |
| mos_fs-cap_typ-res_wcs | 63.203 (x-check 63.207, agrees) | 28.306 (x-check 28.28, agrees) | 73.736 (x-check 73.678, agrees) | 79.57 (x-check 79.375, agrees) | 71.108 (x-check 72.605, agrees) | 17.248 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.5623 (x-check 8.5538, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.147 (x-check 63.207, agrees) | 28.82 (x-check 30.606, agrees) | 74.029 (x-check 73.736, agrees) | 79.755 (x-check 79.57, agrees) | 0.56453 (x-check 0.55224, agrees) | 76.37 (x-check 82.745, agrees) |
| mos_fs-cap_typ-res_bcs | 63.203 (x-check 63.207, agrees) | 28.306 (x-check 28.28, agrees) | 73.736 (x-check 73.678, agrees) | 79.57 (x-check 79.375, agrees) | 71.108 (x-check 72.605, agrees) | 17.248 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.5623 (x-check 8.5538, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.263 (x-check 63.207, agrees) | 33.106 (x-check 30.606, agrees) | 73.353 (x-check 73.736, agrees) | 79.313 (x-check 79.57, agrees) | 0.5283 (x-check 0.55224, agrees) | 92.035 (x-check 82.745, agrees) |
| mos_fs-cap_wcs-res_typ | 63.203 (x-check 63.207, agrees) | 27.928 (x-check 27.895, agrees) | 73.858 (x-check 73.793, agrees) | 79.65 (x-check 79.458, agrees) | 72.736 (x-check 73.477, agrees) | 17.446 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 7.9753 (x-check 7.9684, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.212 (x-check 63.207, agrees) | 30.556 (x-check 30.373, agrees) | 73.83 (x-check 73.858, agrees) | 79.633 (x-check 79.65, agrees) | 0.55102 (x-check 0.55224, agrees) | 83.433 (x-check 82.745, agrees) |
| mos_fs-cap_wcs-res_wcs | 63.203 (x-check 63.207, agrees) | 27.928 (x-check 27.895, agrees) | 73.858 (x-check 73.793, agrees) | 79.65 (x-check 79.458, agrees) | 72.736 (x-check 73.477, agrees) | 17.446 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 7.9753 (x-check 7.9684, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.147 (x-check 63.207, agrees) | 28.588 (x-check 30.373, agrees) | 74.156 (x-check 73.858, agrees) | 79.837 (x-check 79.65, agrees) | 0.56453 (x-check 0.55224, agrees) | 76.37 (x-check 82.745, agrees) |
| mos_fs-cap_wcs-res_bcs | 63.203 (x-check 63.207, agrees) | 27.928 (x-check 27.895, agrees) | 73.858 (x-check 73.793, agrees) | 79.65 (x-check 79.458, agrees) | 72.736 (x-check 73.477, agrees) | 17.446 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 7.9753 (x-check 7.9684, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.263 (x-check 63.207, agrees) | 32.846 (x-check 30.373, agrees) | 73.482 (x-check 73.858, agrees) | 79.397 (x-check 79.65, agrees) | 0.5283 (x-check 0.55224, agrees) | 92.035 (x-check 82.745, agrees) |
| mos_fs-cap_bcs-res_typ | 63.203 (x-check 63.207, agrees) | 28.724 (x-check 28.679, agrees) | 73.613 (x-check 73.563, agrees) | 79.49 (x-check 79.292, agrees) | 69.395 (x-check 71.748, agrees) | 16.913 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 9.2662 (x-check 9.2564, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.212 (x-check 63.207, agrees) | 31.024 (x-check 30.841, agrees) | 73.586 (x-check 73.613, agrees) | 79.474 (x-check 79.49, agrees) | 0.55102 (x-check 0.55224, agrees) | 83.433 (x-check 82.745, agrees) |
| mos_fs-cap_bcs-res_wcs | 63.203 (x-check 63.207, agrees) | 28.724 (x-check 28.679, agrees) | 73.613 (x-check 73.563, agrees) | 79.49 (x-check 79.292, agrees) | 69.395 (x-check 71.748, agrees) | 16.913 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 9.2662 (x-check 9.2564, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.147 (x-check 63.207, agrees) | 29.055 (x-check 30.841, agrees) | 73.902 (x-check 73.613, agrees) | 79.671 (x-check 79.49, agrees) | 0.56453 (x-check 0.55224, agrees) | 76.37 (x-check 82.745, agrees) |
| mos_fs-cap_bcs-res_bcs | 63.203 (x-check 63.207, agrees) | 28.724 (x-check 28.679, agrees) | 73.613 (x-check 73.563, agrees) | 79.49 (x-check 79.292, agrees) | 69.395 (x-check 71.748, agrees) | 16.913 (x-check 15.114, agrees) | 0.55224 (x-check 0.55302, agrees) | 9.2662 (x-check 9.2564, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.747, agrees) | 63.263 (x-check 63.207, agrees) | 33.369 (x-check 30.841, agrees) | 73.224 (x-check 73.613, agrees) | 79.228 (x-check 79.49, agrees) | 0.5283 (x-check 0.55224, agrees) | 92.035 (x-check 82.745, agrees) |
| worst | low 62.385 at mos_sf-cap_typ-res_typ | low 27.279 at mos_sf-cap_wcs-res_typ | low 73.613 at mos_fs-cap_bcs-res_typ | low 79.49 at mos_fs-cap_bcs-res_typ | high 72.956 at mos_ff-cap_wcs-res_typ | low 16.841 at mos_ff-cap_typ-res_typ | low 0.55187 at mos_ff-cap_typ-res_typ | high 9.2662 at mos_fs-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 85.296 at mos_ff-cap_typ-res_typ | low 62.275 at mos_sf-cap_typ-res_wcs | low 27.388 at mos_ss-cap_wcs-res_wcs | low 73.224 at mos_fs-cap_bcs-res_bcs | low 79.228 at mos_fs-cap_bcs-res_bcs | low 0.52713 at mos_ff-cap_typ-res_bcs | high 95.159 at mos_ff-cap_typ-res_bcs |

## Values per corner: extracted

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua | dc_gain_db_iref | ugf_mhz_iref | phase_margin_deg_iref | pm_beta_deg_iref | swing_vpk_diff_iref | supply_current_ua_iref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.5 MHz) | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.5 MHz) | >= 60 deg | >= 60 deg | >= 0.5 V | <= 120 uA |
| mos_tt-cap_typ-res_typ | 63.839 (x-check 63.84, agrees) | 24.113 (x-check 24.07, agrees) | 68.75 (x-check 68.61, agrees) | 76.116 (x-check 75.925, agrees) | 93.55 (x-check 78.101, agrees) | 15.923 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.1035 (x-check 9.1167, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.844 (x-check 63.84, agrees) | 27.388 (x-check 27.297, agrees) | 68.729 (x-check 68.75, agrees) | 76.104 (x-check 76.116, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_tt-cap_typ-res_wcs | 63.839 (x-check 63.84, agrees) | 24.113 (x-check 24.07, agrees) | 68.75 (x-check 68.61, agrees) | 76.116 (x-check 75.925, agrees) | 93.55 (x-check 78.101, agrees) | 15.923 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.1035 (x-check 9.1167, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.73 (x-check 63.84, agrees) | 25.646 (x-check 27.297, agrees) | 69.15 (x-check 68.75, agrees) | 76.373 (x-check 76.116, agrees) | 0.56435 (x-check 0.55145, agrees) | 75.119 (x-check 81.615, agrees) |
| mos_tt-cap_typ-res_bcs | 63.839 (x-check 63.84, agrees) | 24.113 (x-check 24.07, agrees) | 68.75 (x-check 68.61, agrees) | 76.116 (x-check 75.925, agrees) | 93.55 (x-check 78.101, agrees) | 15.923 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.1035 (x-check 9.1167, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.95 (x-check 63.84, agrees) | 29.431 (x-check 27.297, agrees) | 68.264 (x-check 68.75, agrees) | 75.767 (x-check 76.116, agrees) | 0.52762 (x-check 0.55145, agrees) | 90.35 (x-check 81.615, agrees) |
| mos_tt-cap_wcs-res_typ | 63.839 (x-check 63.84, agrees) | 23.851 (x-check 23.804, agrees) | 68.885 (x-check 68.749, agrees) | 76.208 (x-check 76.031, agrees) | 94.108 (x-check 79.102, agrees) | 16.037 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 8.5282 (x-check 8.5419, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.844 (x-check 63.84, agrees) | 27.206 (x-check 27.114, agrees) | 68.865 (x-check 68.885, agrees) | 76.195 (x-check 76.208, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_tt-cap_wcs-res_wcs | 63.839 (x-check 63.84, agrees) | 23.851 (x-check 23.804, agrees) | 68.885 (x-check 68.749, agrees) | 76.208 (x-check 76.031, agrees) | 94.108 (x-check 79.102, agrees) | 16.037 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 8.5282 (x-check 8.5419, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.73 (x-check 63.84, agrees) | 25.464 (x-check 27.114, agrees) | 69.29 (x-check 68.885, agrees) | 76.469 (x-check 76.208, agrees) | 0.56435 (x-check 0.55145, agrees) | 75.119 (x-check 81.615, agrees) |
| mos_tt-cap_wcs-res_bcs | 63.839 (x-check 63.84, agrees) | 23.851 (x-check 23.804, agrees) | 68.885 (x-check 68.749, agrees) | 76.208 (x-check 76.031, agrees) | 94.108 (x-check 79.102, agrees) | 16.037 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 8.5282 (x-check 8.5419, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.95 (x-check 63.84, agrees) | 29.228 (x-check 27.114, agrees) | 68.406 (x-check 68.885, agrees) | 75.865 (x-check 76.208, agrees) | 0.52762 (x-check 0.55145, agrees) | 90.35 (x-check 81.615, agrees) |
| mos_tt-cap_bcs-res_typ | 63.839 (x-check 63.84, agrees) | 24.38 (x-check 24.338, agrees) | 68.614 (x-check 68.469, agrees) | 76.023 (x-check 75.819, agrees) | 92.964 (x-check 77.097, agrees) | 15.796 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.7916 (x-check 9.8042, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.617, agrees) | 63.844 (x-check 63.84, agrees) | 27.573 (x-check 27.481, agrees) | 68.594 (x-check 68.614, agrees) | 76.005 (x-check 76.023, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_tt-cap_bcs-res_wcs | 63.839 (x-check 63.84, agrees) | 24.38 (x-check 24.338, agrees) | 68.614 (x-check 68.469, agrees) | 76.023 (x-check 75.819, agrees) | 92.964 (x-check 77.097, agrees) | 15.796 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.7916 (x-check 9.8042, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.617, agrees) | 63.73 (x-check 63.84, agrees) | 25.829 (x-check 27.481, agrees) | 69.01 (x-check 68.614, agrees) | 76.277 (x-check 76.023, agrees) | 0.56435 (x-check 0.55145, agrees) | 75.119 (x-check 81.615, agrees) |
| mos_tt-cap_bcs-res_bcs | 63.839 (x-check 63.84, agrees) | 24.38 (x-check 24.338, agrees) | 68.614 (x-check 68.469, agrees) | 76.023 (x-check 75.819, agrees) | 92.964 (x-check 77.097, agrees) | 15.796 (x-check 15.114, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.7916 (x-check 9.8042, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.617, agrees) | 63.95 (x-check 63.84, agrees) | 29.637 (x-check 27.481, agrees) | 68.121 (x-check 68.614, agrees) | 75.67 (x-check 76.023, agrees) | 0.52762 (x-check 0.55145, agrees) | 90.35 (x-check 81.615, agrees) |
| mos_ss-cap_typ-res_typ | 63.895 (x-check 63.895, agrees) | 24.287 (x-check 24.214, agrees) | 68.631 (x-check 68.505, agrees) | 76.017 (x-check 75.867, agrees) | 98.814 (x-check 80.881, agrees) | 15.812 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.7037 (x-check 8.7193, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.887 (x-check 63.896, agrees) | 26.576 (x-check 26.701, agrees) | 68.66 (x-check 68.631, agrees) | 76.036 (x-check 76.017, agrees) | 0.55518 (x-check 0.55419, agrees) | 78.601 (x-check 79.103, agrees) |
| mos_ss-cap_typ-res_wcs | 63.895 (x-check 63.895, agrees) | 24.287 (x-check 24.214, agrees) | 68.631 (x-check 68.505, agrees) | 76.017 (x-check 75.867, agrees) | 98.814 (x-check 80.881, agrees) | 15.812 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.7037 (x-check 8.7193, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.776 (x-check 63.896, agrees) | 24.868 (x-check 26.701, agrees) | 69.08 (x-check 68.631, agrees) | 76.321 (x-check 76.017, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ss-cap_typ-res_bcs | 63.895 (x-check 63.895, agrees) | 24.287 (x-check 24.214, agrees) | 68.631 (x-check 68.505, agrees) | 76.017 (x-check 75.867, agrees) | 98.814 (x-check 80.881, agrees) | 15.812 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.7037 (x-check 8.7193, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.988 (x-check 63.896, agrees) | 28.523 (x-check 26.701, agrees) | 68.233 (x-check 68.631, agrees) | 75.727 (x-check 76.017, agrees) | 0.53398 (x-check 0.55419, agrees) | 86.639 (x-check 79.103, agrees) |
| mos_ss-cap_wcs-res_typ | 63.895 (x-check 63.895, agrees) | 24.09 (x-check 24.016, agrees) | 68.769 (x-check 68.647, agrees) | 76.112 (x-check 75.975, agrees) | 99.476 (x-check 81.906, agrees) | 15.817 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1865 (x-check 8.2025, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.887 (x-check 63.896, agrees) | 26.394 (x-check 26.52, agrees) | 68.798 (x-check 68.769, agrees) | 76.13 (x-check 76.112, agrees) | 0.55518 (x-check 0.55419, agrees) | 78.601 (x-check 79.103, agrees) |
| mos_ss-cap_wcs-res_wcs | 63.895 (x-check 63.895, agrees) | 24.09 (x-check 24.016, agrees) | 68.769 (x-check 68.647, agrees) | 76.112 (x-check 75.975, agrees) | 99.476 (x-check 81.906, agrees) | 15.817 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1865 (x-check 8.2025, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.776 (x-check 63.896, agrees) | 24.704 (x-check 26.52, agrees) | 69.211 (x-check 68.769, agrees) | 76.419 (x-check 76.112, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ss-cap_wcs-res_bcs | 63.895 (x-check 63.895, agrees) | 24.09 (x-check 24.016, agrees) | 68.769 (x-check 68.647, agrees) | 76.112 (x-check 75.975, agrees) | 99.476 (x-check 81.906, agrees) | 15.817 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1865 (x-check 8.2025, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.988 (x-check 63.896, agrees) | 28.321 (x-check 26.52, agrees) | 68.378 (x-check 68.769, agrees) | 75.827 (x-check 76.112, agrees) | 0.53398 (x-check 0.55419, agrees) | 86.639 (x-check 79.103, agrees) |
| mos_ss-cap_bcs-res_typ | 63.895 (x-check 63.895, agrees) | 24.489 (x-check 24.42, agrees) | 68.492 (x-check 68.361, agrees) | 75.923 (x-check 75.757, agrees) | 98.128 (x-check 79.841, agrees) | 15.792 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 9.3228 (x-check 9.3378, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.887 (x-check 63.896, agrees) | 26.759 (x-check 26.885, agrees) | 68.521 (x-check 68.492, agrees) | 75.941 (x-check 75.923, agrees) | 0.55518 (x-check 0.55419, agrees) | 78.601 (x-check 79.103, agrees) |
| mos_ss-cap_bcs-res_wcs | 63.895 (x-check 63.895, agrees) | 24.489 (x-check 24.42, agrees) | 68.492 (x-check 68.361, agrees) | 75.923 (x-check 75.757, agrees) | 98.128 (x-check 79.841, agrees) | 15.792 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 9.3228 (x-check 9.3378, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.776 (x-check 63.896, agrees) | 25.032 (x-check 26.885, agrees) | 68.948 (x-check 68.492, agrees) | 76.222 (x-check 75.923, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ss-cap_bcs-res_bcs | 63.895 (x-check 63.895, agrees) | 24.489 (x-check 24.42, agrees) | 68.492 (x-check 68.361, agrees) | 75.923 (x-check 75.757, agrees) | 98.128 (x-check 79.841, agrees) | 15.792 (x-check 15.114, agrees) | 0.55419 (x-check 0.5555, agrees) | 9.3228 (x-check 9.3378, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.988 (x-check 63.896, agrees) | 28.727 (x-check 26.885, agrees) | 68.086 (x-check 68.492, agrees) | 75.626 (x-check 75.923, agrees) | 0.53398 (x-check 0.55419, agrees) | 86.639 (x-check 79.103, agrees) |
| mos_ff-cap_typ-res_typ | 63.778 (x-check 63.78, agrees) | 24.552 (x-check 24.515, agrees) | 68.871 (x-check 68.716, agrees) | 76.194 (x-check 75.984, agrees) | 87.614 (x-check 76.295, agrees) | 15.279 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.7557 (x-check 9.7656, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.792 (x-check 63.78, agrees) | 28.144 (x-check 27.95, agrees) | 68.83 (x-check 68.871, agrees) | 76.158 (x-check 76.194, agrees) | 0.5473 (x-check 0.54986, agrees) | 84.991 (x-check 84.173, agrees) |
| mos_ff-cap_typ-res_wcs | 63.778 (x-check 63.78, agrees) | 24.552 (x-check 24.515, agrees) | 68.871 (x-check 68.716, agrees) | 76.194 (x-check 75.984, agrees) | 87.614 (x-check 76.295, agrees) | 15.279 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.7557 (x-check 9.7656, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.668 (x-check 63.78, agrees) | 26.384 (x-check 27.95, agrees) | 69.237 (x-check 68.871, agrees) | 76.45 (x-check 76.194, agrees) | 0.56165 (x-check 0.54986, agrees) | 77.91 (x-check 84.173, agrees) |
| mos_ff-cap_typ-res_bcs | 63.778 (x-check 63.78, agrees) | 24.552 (x-check 24.515, agrees) | 68.871 (x-check 68.716, agrees) | 76.194 (x-check 75.984, agrees) | 87.614 (x-check 76.295, agrees) | 15.279 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.7557 (x-check 9.7656, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.906 (x-check 63.78, agrees) | 30.283 (x-check 27.95, agrees) | 68.331 (x-check 68.871, agrees) | 75.834 (x-check 76.194, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| mos_ff-cap_wcs-res_typ | 63.778 (x-check 63.78, agrees) | 24.274 (x-check 24.233, agrees) | 69.004 (x-check 68.853, agrees) | 76.293 (x-check 76.087, agrees) | 87.996 (x-check 77.208, agrees) | 15.422 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.0942 (x-check 9.1047, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.792 (x-check 63.78, agrees) | 27.96 (x-check 27.766, agrees) | 68.962 (x-check 69.004, agrees) | 76.257 (x-check 76.293, agrees) | 0.5473 (x-check 0.54986, agrees) | 84.991 (x-check 84.173, agrees) |
| mos_ff-cap_wcs-res_wcs | 63.778 (x-check 63.78, agrees) | 24.274 (x-check 24.233, agrees) | 69.004 (x-check 68.853, agrees) | 76.293 (x-check 76.087, agrees) | 87.996 (x-check 77.208, agrees) | 15.422 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.0942 (x-check 9.1047, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.668 (x-check 63.78, agrees) | 26.201 (x-check 27.766, agrees) | 69.374 (x-check 69.004, agrees) | 76.543 (x-check 76.293, agrees) | 0.56165 (x-check 0.54986, agrees) | 77.91 (x-check 84.173, agrees) |
| mos_ff-cap_wcs-res_bcs | 63.778 (x-check 63.78, agrees) | 24.274 (x-check 24.233, agrees) | 69.004 (x-check 68.853, agrees) | 76.293 (x-check 76.087, agrees) | 87.996 (x-check 77.208, agrees) | 15.422 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.0942 (x-check 9.1047, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.906 (x-check 63.78, agrees) | 30.079 (x-check 27.766, agrees) | 68.47 (x-check 69.004, agrees) | 75.928 (x-check 76.293, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| mos_ff-cap_bcs-res_typ | 63.778 (x-check 63.78, agrees) | 24.834 (x-check 24.804, agrees) | 68.738 (x-check 68.578, agrees) | 76.094 (x-check 75.88, agrees) | 87.19 (x-check 75.32, agrees) | 15.131 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.553 (x-check 10.562, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.792 (x-check 63.78, agrees) | 28.345 (x-check 28.135, agrees) | 68.687 (x-check 68.738, agrees) | 76.059 (x-check 76.094, agrees) | 0.5473 (x-check 0.54986, agrees) | 84.991 (x-check 84.173, agrees) |
| mos_ff-cap_bcs-res_wcs | 63.778 (x-check 63.78, agrees) | 24.834 (x-check 24.804, agrees) | 68.738 (x-check 68.578, agrees) | 76.094 (x-check 75.88, agrees) | 87.19 (x-check 75.32, agrees) | 15.131 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.553 (x-check 10.562, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.668 (x-check 63.78, agrees) | 26.568 (x-check 28.135, agrees) | 69.099 (x-check 68.738, agrees) | 76.357 (x-check 76.094, agrees) | 0.56165 (x-check 0.54986, agrees) | 77.91 (x-check 84.173, agrees) |
| mos_ff-cap_bcs-res_bcs | 63.778 (x-check 63.78, agrees) | 24.834 (x-check 24.804, agrees) | 68.738 (x-check 68.578, agrees) | 76.094 (x-check 75.88, agrees) | 87.19 (x-check 75.32, agrees) | 15.131 (x-check 15.114, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.553 (x-check 10.562, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.906 (x-check 63.78, agrees) | 30.489 (x-check 28.135, agrees) | 68.192 (x-check 68.738, agrees) | 75.739 (x-check 76.094, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| mos_sf-cap_typ-res_typ | 63.441 (x-check 63.442, agrees) | 23.844 (x-check 23.798, agrees) | 69.136 (x-check 69.003, agrees) | 76.385 (x-check 76.217, agrees) | 93.169 (x-check 78.929, agrees) | 15.875 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.668 (x-check 8.6821, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.442 (x-check 63.443, agrees) | 27.027 (x-check 27.026, agrees) | 69.136 (x-check 69.136, agrees) | 76.385 (x-check 76.385, agrees) | 0.55314 (x-check 0.55314, agrees) | 81.531 (x-check 81.524, agrees) |
| mos_sf-cap_typ-res_wcs | 63.441 (x-check 63.442, agrees) | 23.844 (x-check 23.798, agrees) | 69.136 (x-check 69.003, agrees) | 76.385 (x-check 76.217, agrees) | 93.169 (x-check 78.929, agrees) | 15.875 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.668 (x-check 8.6821, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.302 (x-check 63.443, agrees) | 25.281 (x-check 27.026, agrees) | 69.57 (x-check 69.136, agrees) | 76.665 (x-check 76.385, agrees) | 0.567 (x-check 0.55314, agrees) | 74.704 (x-check 81.524, agrees) |
| mos_sf-cap_typ-res_bcs | 63.441 (x-check 63.442, agrees) | 23.844 (x-check 23.798, agrees) | 69.136 (x-check 69.003, agrees) | 76.385 (x-check 76.217, agrees) | 93.169 (x-check 78.929, agrees) | 15.875 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.668 (x-check 8.6821, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.573 (x-check 63.443, agrees) | 29.037 (x-check 27.026, agrees) | 68.681 (x-check 69.136, agrees) | 76.058 (x-check 76.385, agrees) | 0.53106 (x-check 0.55314, agrees) | 89.83 (x-check 81.524, agrees) |
| mos_sf-cap_wcs-res_typ | 63.441 (x-check 63.442, agrees) | 23.58 (x-check 23.532, agrees) | 69.271 (x-check 69.142, agrees) | 76.477 (x-check 76.322, agrees) | 93.699 (x-check 79.932, agrees) | 15.989 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.1298 (x-check 8.1443, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.442 (x-check 63.443, agrees) | 26.845 (x-check 26.843, agrees) | 69.27 (x-check 69.271, agrees) | 76.477 (x-check 76.477, agrees) | 0.55314 (x-check 0.55314, agrees) | 81.531 (x-check 81.524, agrees) |
| mos_sf-cap_wcs-res_wcs | 63.441 (x-check 63.442, agrees) | 23.58 (x-check 23.532, agrees) | 69.271 (x-check 69.142, agrees) | 76.477 (x-check 76.322, agrees) | 93.699 (x-check 79.932, agrees) | 15.989 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.1298 (x-check 8.1443, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.302 (x-check 63.443, agrees) | 25.101 (x-check 26.843, agrees) | 69.708 (x-check 69.271, agrees) | 76.76 (x-check 76.477, agrees) | 0.567 (x-check 0.55314, agrees) | 74.704 (x-check 81.524, agrees) |
| mos_sf-cap_wcs-res_bcs | 63.441 (x-check 63.442, agrees) | 23.58 (x-check 23.532, agrees) | 69.271 (x-check 69.142, agrees) | 76.477 (x-check 76.322, agrees) | 93.699 (x-check 79.932, agrees) | 15.989 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.1298 (x-check 8.1443, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.573 (x-check 63.443, agrees) | 28.833 (x-check 26.843, agrees) | 68.822 (x-check 69.271, agrees) | 76.155 (x-check 76.477, agrees) | 0.53106 (x-check 0.55314, agrees) | 89.83 (x-check 81.524, agrees) |
| mos_sf-cap_bcs-res_typ | 63.441 (x-check 63.442, agrees) | 24.113 (x-check 24.071, agrees) | 69.001 (x-check 68.863, agrees) | 76.294 (x-check 76.111, agrees) | 92.609 (x-check 77.925, agrees) | 15.749 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 9.3112 (x-check 9.3247, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.442 (x-check 63.443, agrees) | 27.212 (x-check 27.211, agrees) | 69.001 (x-check 69.001, agrees) | 76.294 (x-check 76.294, agrees) | 0.55314 (x-check 0.55314, agrees) | 81.531 (x-check 81.524, agrees) |
| mos_sf-cap_bcs-res_wcs | 63.441 (x-check 63.442, agrees) | 24.113 (x-check 24.071, agrees) | 69.001 (x-check 68.863, agrees) | 76.294 (x-check 76.111, agrees) | 92.609 (x-check 77.925, agrees) | 15.749 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 9.3112 (x-check 9.3247, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.302 (x-check 63.443, agrees) | 25.464 (x-check 27.211, agrees) | 69.43 (x-check 69.001, agrees) | 76.57 (x-check 76.294, agrees) | 0.567 (x-check 0.55314, agrees) | 74.704 (x-check 81.524, agrees) |
| mos_sf-cap_bcs-res_bcs | 63.441 (x-check 63.442, agrees) | 24.113 (x-check 24.071, agrees) | 69.001 (x-check 68.863, agrees) | 76.294 (x-check 76.111, agrees) | 92.609 (x-check 77.925, agrees) | 15.749 (x-check 15.114, agrees) | 0.55314 (x-check 0.55417, agrees) | 9.3112 (x-check 9.3247, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.526, agrees) | 63.573 (x-check 63.443, agrees) | 29.242 (x-check 27.211, agrees) | 68.538 (x-check 69.001, agrees) | 75.961 (x-check 76.294, agrees) | 0.53106 (x-check 0.55314, agrees) | 89.83 (x-check 81.524, agrees) |
| mos_fs-cap_typ-res_typ | 64.234 (x-check 64.234, agrees) | 24.394 (x-check 24.352, agrees) | 68.358 (x-check 68.21, agrees) | 75.835 (x-check 75.627, agrees) | 93.831 (x-check 77.091, agrees) | 15.88 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.6564 (x-check 9.6683, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.239 (x-check 64.234, agrees) | 27.722 (x-check 27.602, agrees) | 68.332 (x-check 68.358, agrees) | 75.813 (x-check 75.835, agrees) | 0.54894 (x-check 0.55025, agrees) | 82.205 (x-check 81.706, agrees) |
| mos_fs-cap_typ-res_wcs | 64.234 (x-check 64.234, agrees) | 24.394 (x-check 24.352, agrees) | 68.358 (x-check 68.21, agrees) | 75.835 (x-check 75.627, agrees) | 93.831 (x-check 77.091, agrees) | 15.88 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.6564 (x-check 9.6683, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.147 (x-check 64.234, agrees) | 25.982 (x-check 27.602, agrees) | 68.74 (x-check 68.358, agrees) | 76.087 (x-check 75.835, agrees) | 0.56277 (x-check 0.55025, agrees) | 75.309 (x-check 81.706, agrees) |
| mos_fs-cap_typ-res_bcs | 64.234 (x-check 64.234, agrees) | 24.394 (x-check 24.352, agrees) | 68.358 (x-check 68.21, agrees) | 75.835 (x-check 75.627, agrees) | 93.831 (x-check 77.091, agrees) | 15.88 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.6564 (x-check 9.6683, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.322 (x-check 64.234, agrees) | 29.798 (x-check 27.602, agrees) | 67.859 (x-check 68.358, agrees) | 75.484 (x-check 75.835, agrees) | 0.52564 (x-check 0.55025, agrees) | 90.591 (x-check 81.706, agrees) |
| mos_fs-cap_wcs-res_typ | 64.234 (x-check 64.234, agrees) | 24.132 (x-check 24.089, agrees) | 68.495 (x-check 68.351, agrees) | 75.936 (x-check 75.734, agrees) | 94.41 (x-check 78.087, agrees) | 15.992 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.0344 (x-check 9.0469, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.239 (x-check 64.234, agrees) | 27.54 (x-check 27.42, agrees) | 68.468 (x-check 68.495, agrees) | 75.915 (x-check 75.936, agrees) | 0.54894 (x-check 0.55025, agrees) | 82.205 (x-check 81.706, agrees) |
| mos_fs-cap_wcs-res_wcs | 64.234 (x-check 64.234, agrees) | 24.132 (x-check 24.089, agrees) | 68.495 (x-check 68.351, agrees) | 75.936 (x-check 75.734, agrees) | 94.41 (x-check 78.087, agrees) | 15.992 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.0344 (x-check 9.0469, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.147 (x-check 64.234, agrees) | 25.8 (x-check 27.42, agrees) | 68.881 (x-check 68.495, agrees) | 76.183 (x-check 75.936, agrees) | 0.56277 (x-check 0.55025, agrees) | 75.309 (x-check 81.706, agrees) |
| mos_fs-cap_wcs-res_bcs | 64.234 (x-check 64.234, agrees) | 24.132 (x-check 24.089, agrees) | 68.495 (x-check 68.351, agrees) | 75.936 (x-check 75.734, agrees) | 94.41 (x-check 78.087, agrees) | 15.992 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.0344 (x-check 9.0469, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.322 (x-check 64.234, agrees) | 29.595 (x-check 27.42, agrees) | 68.002 (x-check 68.495, agrees) | 75.582 (x-check 75.936, agrees) | 0.52564 (x-check 0.55025, agrees) | 90.591 (x-check 81.706, agrees) |
| mos_fs-cap_bcs-res_typ | 64.234 (x-check 64.234, agrees) | 24.66 (x-check 24.623, agrees) | 68.222 (x-check 68.069, agrees) | 75.732 (x-check 75.52, agrees) | 93.224 (x-check 76.087, agrees) | 15.756 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 10.403 (x-check 10.414, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.239 (x-check 64.234, agrees) | 27.906 (x-check 27.786, agrees) | 68.196 (x-check 68.222, agrees) | 75.71 (x-check 75.732, agrees) | 0.54894 (x-check 0.55025, agrees) | 82.205 (x-check 81.706, agrees) |
| mos_fs-cap_bcs-res_wcs | 64.234 (x-check 64.234, agrees) | 24.66 (x-check 24.623, agrees) | 68.222 (x-check 68.069, agrees) | 75.732 (x-check 75.52, agrees) | 93.224 (x-check 76.087, agrees) | 15.756 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 10.403 (x-check 10.414, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.147 (x-check 64.234, agrees) | 26.165 (x-check 27.786, agrees) | 68.599 (x-check 68.222, agrees) | 75.99 (x-check 75.732, agrees) | 0.56277 (x-check 0.55025, agrees) | 75.309 (x-check 81.706, agrees) |
| mos_fs-cap_bcs-res_bcs | 64.234 (x-check 64.234, agrees) | 24.66 (x-check 24.623, agrees) | 68.222 (x-check 68.069, agrees) | 75.732 (x-check 75.52, agrees) | 93.224 (x-check 76.087, agrees) | 15.756 (x-check 15.114, agrees) | 0.55025 (x-check 0.5504, agrees) | 10.403 (x-check 10.414, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.708, agrees) | 64.322 (x-check 64.234, agrees) | 30.003 (x-check 27.786, agrees) | 67.716 (x-check 68.222, agrees) | 75.386 (x-check 75.732, agrees) | 0.52564 (x-check 0.55025, agrees) | 90.591 (x-check 81.706, agrees) |
| worst | low 63.441 at mos_sf-cap_typ-res_typ | low 23.58 at mos_sf-cap_wcs-res_typ | low 68.222 at mos_fs-cap_bcs-res_typ | low 75.732 at mos_fs-cap_bcs-res_typ | high 99.476 at mos_ss-cap_wcs-res_typ | low 15.131 at mos_ff-cap_bcs-res_typ | low 0.54986 at mos_ff-cap_typ-res_typ | high 10.553 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 84.173 at mos_ff-cap_typ-res_typ | low 63.302 at mos_sf-cap_typ-res_wcs | low 24.704 at mos_ss-cap_wcs-res_wcs | low 67.716 at mos_fs-cap_bcs-res_bcs | low 75.386 at mos_fs-cap_bcs-res_bcs | low 0.52448 at mos_ff-cap_typ-res_bcs | high 93.597 at mos_ff-cap_typ-res_bcs |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |

## Layout

![ota layout](ota_layout.png)

