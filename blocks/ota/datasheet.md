# ota: datasheet

Written by `python3 -m oxstep datasheet --block ota --form short` from `blocks/ota/datasheet.yaml` (limits, benches, derivations) and the results under `build/ota/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block ota --form short` |
| corner set | short (3 corners) |
| git commit | fdee7458f8c837deafd78cc85f0795eb70a1d806-dirty |
| date | 2026-12-18 20:44 UTC |
| figure check | PASS |
| results, schematic | `python3 -m oxstep sim --block ota --form short --jobs 1`, form short, commit db4125d5ebc21cb1d81dd0a0ba37c53bd207df59-dirty, date 2026-12-18 20:27 UTC, netlist build/ota/ota.spice, benches ac, ac_iref, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |
| results, extracted | `python3 -m oxstep pexsim --block ota --form short --jobs 1`, form short, commit de064e6082a2e9e63ed962899e46699a4e8f7e25, date 2026-12-18 20:32 UTC, netlist build/ota/pex/ota_pex.spice, benches ac, ac_iref, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |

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
| load_ac_ff_per_output | 864.0 |
| step_caps_ff | {'c_in': 559.6, 'c_f': 1076.16, 'c_p_external': 30.0, 'c_l': 474.81} |
| feedback_factor | 0.6384 |
| phases | clocked benches: phi1 high at t = 0; static benches: ac, tones and dc hold phi1 high, ac_phi2 and tones_phi2 hold phi2 high |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | worst, extracted | verdict |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db | open-loop differential DC gain at balance | >= 61.6 dB (need >= 56.2 dB) | ac, ac_phi2 (\|A\| at 1 Hz; the lower of the two) | dc: slope of the open-loop DC transfer at vod = 0 | abs(value - x) <= 0.5 dB | low 62.692 at mos_ff-cap_bcs-res_bcs | low 63.778 at mos_ff-cap_bcs-res_bcs | pass |
| ugf_mhz | unity-gain frequency with the worst integrator's load C_L + C_f(1-beta), the lower of the two static clock phases | >= 17.2 MHz (need >= 11.4 MHz) | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): \|vod/vid\| = 1 interpolated between the transient's tones | 0.95 <= value/x <= 1.05 | low 26.737 at mos_ss-cap_wcs-res_wcs | low 23.625 at mos_ss-cap_wcs-res_wcs | pass |
| phase_margin_deg | phase margin at the UGF (unity feedback, the worst case of any beta), the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): 180 deg plus the phase of vod/vid interpolated at its \|A\| = 1 | abs(value - x) <= 3 deg | low 74.246 at mos_ff-cap_bcs-res_bcs | low 69.142 at mos_ff-cap_bcs-res_bcs | pass |
| pm_beta_deg | phase margin of the loop gain beta*A of the worst integrator, the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 (phase at \|A\| = 1/beta) | tones (or tones_phi2): 180 deg plus the phase of vod/vid interpolated at \|A\| = 1/beta | abs(value - x) <= 3 deg | low 79.849 at mos_ff-cap_bcs-res_bcs | low 76.306 at mos_ff-cap_bcs-res_bcs | pass |
| settling_ns | settling of the 0.4 V differential output step to 0.1 %, worst of up and down, in the worst integrator with the CMFB clocked (the input edge first moves the output the other way, so the output runs about 0.67 V; the 0.1 % band is of that run) | <= 302.5 ns | step | ac_phi2 (the settling phase) with the design slew current and the load the step sees: the netlist's own capacitance at the virtual grounds and the outputs (capacitor elements on inp/inn and outp/outn, the coupling between the two sides twice; none in the schematic netlist) lowers beta to beta' and raises the load to C' = C_L + C_out + C_f(1-beta'); f_beta (\|A\| = 1/beta) scaled by beta'/beta and the AC bench's load over C'; tau = 1/s1, s1 the slower pole of the closed loop of w_c/(s (1 + s/p2)), p2 = w_beta/tan(90 deg - pm_beta) from the phase margin at f_beta; the input step first moves the output the other way by y (capacitive division), so the step runs V + y = 0.4 V + y and its band is 0.1 % of that; it slews at SR = I/C' until its error is SR tau, then settles linearly: t = (V + y - SR tau)/SR + tau ln(SR tau/(0.001 (V + y))) | 0.8 <= value/x <= 1.25 | high 73.444 at mos_ss-cap_wcs-res_wcs | high 100.62 at mos_ss-cap_wcs-res_wcs | pass |
| slew_v_per_us | differential slew rate of the large step, worst of up and down | >= 6.7 V/us | step | design currents over load: (I_in + min(I_in, I_br))/C_Leff | 0.7 <= value/x <= 1.4 | low 16.609 at mos_ff-cap_bcs-res_bcs | low 14.788 at mos_ff-cap_bcs-res_bcs | pass |
| swing_vpk_diff | linear swing: the smaller output level (peak differential), positive or negative, at which the incremental open-loop gain is 6 dB below its value at balance | >= 0.5 V | ac, ac_phi2 (gain at output levels; the lower of the two) | dc: incremental gain from the DC transfer sweep | abs(value - x) <= 0.05 V | low 0.55187 at mos_ff-cap_bcs-res_bcs | low 0.54986 at mos_ff-cap_bcs-res_bcs | pass |
| cm_error_mv | largest \|output common mode - vcm\| over the last clock period after 20 periods of the clocked CMFB | <= 20 mV | cmfb | cmbal: the same measure after 12 periods started from balance with the inputs where the cmfb bench's inputs end (a second transient that reaches the same periodic state from another start; it shares the simulator and the measure, so it does not check them) | 0.85 <= value/x <= 1.15 | high 9.2609 at mos_ff-cap_bcs-res_bcs | high 10.559 at mos_ff-cap_bcs-res_bcs | pass |
| cmfb_settle_us | time until the output common mode, sampled at the end of each phase 1, stays within 1 mV of its final value, from a 50 mV initial error | <= 10 us | cmfb | computed from the capacitors: each phase 2 leaves C2/(C1+C2) of the error; settled at the sample of period ceil(ln(e0/tol)/ln((C1+C2)/C2)) | abs(value - x) <= 0.9375 us | high 4.0475 at mos_tt-cap_typ-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | pass |
| supply_current_ua | current from the 1.2 V supply, the bench's ibias source included | <= 120 uA | supply (operating point) | supply: average over 8 clocked periods | 0.98 <= value/x <= 1.02 | high 85.296 at mos_ff-cap_bcs-res_bcs | high 84.173 at mos_ff-cap_bcs-res_bcs | pass |
| dc_gain_db_iref | open-loop differential DC gain at balance, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 61.6 dB (need >= 56.2 dB) | ac_iref (\|A\| at 1 Hz) | ac (phase 1, the ideal source): the same gain | abs(value - x) <= 1 dB | low 62.788 at mos_ff-cap_bcs-res_bcs | low 63.776 at mos_ss-cap_wcs-res_wcs | pass |
| ugf_mhz_iref | unity-gain frequency with the worst integrator's load, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 17.2 MHz (need >= 11.4 MHz) | ac_iref | ac (phase 1, the ideal source): the same UGF | 0.8 <= value/x <= 1.25 | low 26.772 at mos_ss-cap_wcs-res_wcs | low 24.22 at mos_ss-cap_wcs-res_wcs | pass |
| phase_margin_deg_iref | phase margin at the UGF (unity feedback), phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 60 deg | ac_iref | ac (phase 1, the ideal source): the same phase margin | abs(value - x) <= 3 deg | low 73.849 at mos_ff-cap_bcs-res_bcs | low 68.616 at mos_ff-cap_bcs-res_bcs | pass |
| pm_beta_deg_iref | phase margin of the worst integrator's loop gain beta*A, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 60 deg | ac_iref (phase at \|A\| = 1/beta) | ac (phase 1, the ideal source): the same phase margin | abs(value - x) <= 3 deg | low 79.58 at mos_ff-cap_bcs-res_bcs | low 75.94 at mos_ff-cap_bcs-res_bcs | pass |
| swing_vpk_diff_iref | linear swing (output level at which the incremental open-loop gain is 6 dB below its value at balance), phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 0.5 V | ac_iref (gain at output levels) | ac (phase 1, the ideal source): the same swing | abs(value - x) <= 0.05 V | low 0.52713 at mos_ff-cap_bcs-res_bcs | low 0.52448 at mos_ff-cap_bcs-res_bcs | pass |
| supply_current_ua_iref | current the OTA takes from the 1.2 V supply at the operating point (phase 1 high): its vdd pin plus its ibias current from B1 (as the ideal benches count their source); B1's own current left out; pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | <= 120 uA | ac_iref (0 V ammeters on the OTA's vdd pin and on iout1) | supply (the ideal source): its operating point's supply current | 0.8 <= value/x <= 1.25 | high 95.159 at mos_ff-cap_bcs-res_bcs | high 93.597 at mos_ff-cap_bcs-res_bcs | pass |

## Needs beside the limits

A need is what a user of the block needs; the limit beside it does not change. The figure check judges the limit; the need is judged here over the same values.

| id | limit | need | by | worst, schematic | worst, extracted | need verdict |
|---|---|---|---|---|---|---|
| dc_gain_db | >= 61.6 dB | >= 56.2 dB | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 62.692 at mos_ff-cap_bcs-res_bcs | low 63.778 at mos_ff-cap_bcs-res_bcs | met at 6 of 6 |
| ugf_mhz | >= 17.2 MHz | >= 11.4 MHz | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 26.737 at mos_ss-cap_wcs-res_wcs | low 23.625 at mos_ss-cap_wcs-res_wcs | met at 6 of 6 |
| dc_gain_db_iref | >= 61.6 dB | >= 56.2 dB | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 62.788 at mos_ff-cap_bcs-res_bcs | low 63.776 at mos_ss-cap_wcs-res_wcs | met at 6 of 6 |
| ugf_mhz_iref | >= 17.2 MHz | >= 11.4 MHz | the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py | low 26.772 at mos_ss-cap_wcs-res_wcs | low 24.22 at mos_ss-cap_wcs-res_wcs | met at 6 of 6 |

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

A finite gain A moves each integrator's pole to 1 - (1-beta)/(beta A); the biquad's damping term omega0 T/Q (omega0 T = 2 pi/16) grows by the sum, so dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A, and the amplitude at f0 moves with Q; the finite gain gets 0.67 of R2's 3 %. Limit (the first derivation, before B3 was sized: Table 3.10's ratios unscaled, C_u 100 fF, beta 0.4238 and 0.6552): 24.0/A, A >= 1201 = 61.59 dB, rounded up to 61.6 dB; it does not change. The biquad's need (B3's drawn capacitors, beta 0.6384 and 0.6961): 12.8/A, A >= 639 = 56.10 dB, 56.2 dB, below the limit.

Need >= 56.2 dB (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A with B3's drawn capacitors (beta 0.6384 and 0.6961 for integrators 1 and 2 in phase 2): 12.8/A; the finite gain's 0.67 of R2's 3 %: A >= 639 = 56.10 dB, rounded up to 56.2 dB.

### ugf_mhz

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz. Limit (the first derivation, before B3 was sized: worst integrator 1 of Table 3.10's ratios, beta 0.4238, C_Leff 849.0 fF): UGF with the worst load >= f_cl/beta = 17.15 MHz, rounded up to 17.2 MHz (gm >= 2 pi UGF C_Leff = 91 uS); it does not change. The biquad's need (B3's drawn capacitors: integrator 1 (feedback CD), beta 0.6384, C_Leff 1015.2 fF): UGF >= 11.39 MHz, rounded up to 11.4 MHz (gm >= 73 uS), below the limit.

Need >= 11.4 MHz (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): The worst integrator with B3's drawn capacitors, integrator 1 (feedback CD): beta = 0.6384, C_Leff = 1015.2 fF; settling to 0.1 % in half of t_phase = 302.5 ns needs tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF >= f_cl/beta = 11.39 MHz, rounded up to 11.4 MHz (gm >= 73 uS).

### phase_margin_deg

60 deg keeps the closed loop (beta = 0.638) free of ringing and its 0.1 % settling within a few of the time constants above; held at unity feedback, which any beta < 1 only improves.

### pm_beta_deg

the margin of the loop that actually settles; not below the unity-feedback limit.

### settling_ns

Integrator 1 in phase 2 (feedback CD; at its virtual ground CJ at its largest level and CA; load CC into integrator 2, whose virtual ground is taken as ground): C_f 1076.2 fF, C_in 559.6 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.638; C_L 626.0 fF, C_Leff = C_L + C_f(1-beta) = 1015.2 fF; C_Leff/beta = 1590 fF. Integrator 2 in phase 2 (feedback CB with CF beside it; at its virtual ground CC; load the output): C_f 1133.6 fF, C_in 444.8 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.696; C_L 381.2 fF, C_Leff = C_L + C_f(1-beta) = 725.7 fF; C_Leff/beta = 1042 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD). Integrator 2 in phase 1, holding V2 while CA samples it (feedback CB; nothing switched to its virtual ground; load CA, the output and C2): C_f 1047.5 fF, C_in 0.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.954; C_L 707.4 fF, C_Leff = C_L + C_f(1-beta) = 755.1 fF; C_Leff/beta = 791 fF: faster than the worst, so the phase-2 budget holds it. The step must settle within one phase: t_phase = 302.5 ns. The bench step 0.4 V is the largest differential output change per phase assumed for the biquad (its 0.4 V peak tone changes by at most 2 pi/16 of its peak per clock; the 16-level input steps add to it).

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

Need >= 56.2 dB (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A with B3's drawn capacitors (beta 0.6384 and 0.6961 for integrators 1 and 2 in phase 2): 12.8/A; the finite gain's 0.67 of R2's 3 %: A >= 639 = 56.10 dB, rounded up to 56.2 dB.

### ugf_mhz_iref

the OTA's own limit for the same quantity (the ugf_mhz entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

Need >= 11.4 MHz (the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py): The worst integrator with B3's drawn capacitors, integrator 1 (feedback CD): beta = 0.6384, C_Leff = 1015.2 fF; settling to 0.1 % in half of t_phase = 302.5 ns needs tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF >= f_cl/beta = 11.39 MHz, rounded up to 11.4 MHz (gm >= 73 uS).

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

Biquad: B3 as sized by blocks/biquad/sizing.py, the fully differential Fleischer-Laker low-pass of blocks/biquad/filter_design.py (Practical Design of Analog Sinewave Generators, section 3.3.2 A: f0 = fclk/16, Q = 5, 6 dB at f0), its ratios after dynamic-range scaling (CD and CC times 5.306): CA 5.210, CB 12.842, CC 5.306, CD 13.598, CF 1.022, CJ 2.000. Unit capacitor C_u = 78.9 fF (B3's: the smallest 7.2 um square cap_cmim that keeps the kT/C noise within its budget per FFT bin); drawn per side (kit model, typical, fF): CA 401.8, CB 1047.5, CC 444.8, CD 1076.2, CF 86.1, CJ 157.8 (CJ: the largest branch CJ4). Input array (section 3.3.2 B): C_jk = CJ sin(k pi/8), k = 1..4; the smallest, CJ1 = 57.4 fF (37 um2 of cap_cmim), has a sigma of 0.15 % from the kit notes' 0.13 % pair sigma at 10x10 um (the thesis asks below 1 % step error for 70 dB); kT/C of C_u is 229 uV rms. Parasitics, still estimates: 30 fF switches and wiring plus 20 fF OTA input at each virtual ground; 30 fF at each output; the biquad output drives an estimated 200 fF. The CMFB capacitors in the OTA's cell, C2 (always) and C1 (phase 2), add 151 fF per output. These capacitors load the benches and give the biquad's need. The limits of dc_gain_db and ugf_mhz come from the budget's first derivation, made before B3 was sized, and do not change: Table 3.10's ratios unscaled (CA 5.194, CB 12.749, CC 1, CD 2.574, CF 1.014, CJ 2), C_u 100 fF and an assumed topology (integrator 1: feedback CD, inputs CJ and CC, load CA; integrator 2: feedback CB, inputs CA and CF, load CC and the output), the same parasitic estimates; integrator 1 beta 0.4238, C_L 700.6 fF, C_Leff 849.0 fF, C_Leff/beta 2003 fF (the worst); integrator 2 beta 0.6552: UGF >= 17.15 MHz (limit 17.2 MHz), gm >= 91 uS, gain >= 61.6 dB (limit 61.6 dB). With B3's drawn capacitors the biquad needs UGF >= 11.39 MHz and gain >= 56.2 dB: the limits hold both.

### worst_integrator

Integrator 1 in phase 2 (feedback CD; at its virtual ground CJ at its largest level and CA; load CC into integrator 2, whose virtual ground is taken as ground): C_f 1076.2 fF, C_in 559.6 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.638; C_L 626.0 fF, C_Leff = C_L + C_f(1-beta) = 1015.2 fF; C_Leff/beta = 1590 fF. Integrator 2 in phase 2 (feedback CB with CF beside it; at its virtual ground CC; load the output): C_f 1133.6 fF, C_in 444.8 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.696; C_L 381.2 fF, C_Leff = C_L + C_f(1-beta) = 725.7 fF; C_Leff/beta = 1042 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD). Integrator 2 in phase 1, holding V2 while CA samples it (feedback CB; nothing switched to its virtual ground; load CA, the output and C2): C_f 1047.5 fF, C_in 0.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.954; C_L 707.4 fF, C_Leff = C_L + C_f(1-beta) = 755.1 fF; C_Leff/beta = 791 fF: faster than the worst, so the phase-2 budget holds it.

### settling

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz. Limit (the first derivation, before B3 was sized: worst integrator 1 of Table 3.10's ratios, beta 0.4238, C_Leff 849.0 fF): UGF with the worst load >= f_cl/beta = 17.15 MHz, rounded up to 17.2 MHz (gm >= 2 pi UGF C_Leff = 91 uS); it does not change. The biquad's need (B3's drawn capacitors: integrator 1 (feedback CD), beta 0.6384, C_Leff 1015.2 fF): UGF >= 11.39 MHz, rounded up to 11.4 MHz (gm >= 73 uS), below the limit.

### currents

gm >= 91 uS (the UGF limit's; the biquad needs 73 uS): NMOS input pair at I_in = 10 uA each; at its density 0.83 uA/um (W/L 12/1) the measured table gives gm/Id = 19.0, so gm = 190 uS, a margin for the slow corners and for C_in,OTA; output branches I_br = 5 uA each (below I_in: the NMOS side's output resistance, set by the kit's low NMOS Early voltage, doubles; slewing up is then limited to I_br per output, enough for slew_v_per_us).

### operating_points

design current, density and gm/Id read from the measured tables (blocks/ota/device_char.json, made by blocks/ota/characterize.py: one device, W = 5 um, |Vds| = 0.3 V, mos_tt, 27 C, gm by differentiating Id(Vgs) in 5 mV steps): tail nmos 12/1 um at 20 uA, 1.67 uA/um, gm/Id 15.3; input nmos 12/1 um at 10 uA, 0.83 uA/um, gm/Id 19.0; icas nmos 6/0.5 um at 10 uA, 1.67 uA/um, gm/Id 18.4; top pmos 64/2 um at 15 uA, 0.23 uA/um, gm/Id 15.1; pcas pmos 10/1 um at 5 uA, 0.50 uA/um, gm/Id 14.6; ncas nmos 8/2 um at 5 uA, 0.62 uA/um, gm/Id 17.1; sink nmos 8/3 um at 5 uA, 0.62 uA/um, gm/Id 15.0

### topology

Topology (Practical Design of Analog Sinewave Generators, section 3.3.3: a one-stage folded cascode with dynamic SC common-mode feedback), here with an NMOS input pair folded into PMOS sources: - at 1.2 V the NMOS of this kit has a low Early voltage (about 2 to 3 V at |Vds| = 0.3 V, measured by blocks/ota/characterize.py) while the PMOS has about 5 to 6 V; folding the input pair's current into the PMOS side keeps the NMOS output branch free of the input pair's conductance, which gives the larger output resistance of the two folded-cascode variants; - the input common mode is then vcm (0.6 V), the same voltage the biquad's switches use for the output common mode, so the biquad needs one reference only. CMFB: the dynamic SC circuit of the thesis (its Figure 3.23b): sense capacitors C2 from each output to the CMFB node (gates of the NMOS output sinks), refresh capacitors C1 charged to (vcm - vbref) in phi1 and put in parallel with C2 in phi2. vbref comes from a half-scale replica of one half of the OTA (top source, input-pair and tail replicas, both cascodes, sink), so that the output common mode equals vcm when the sinks' gate sits at vbref. The CMFB node is also brought out as pin `cmfb`: it is a capacitive node with no DC path, so every DC operating point (AC and DC benches, the start of every transient here and in the biquad) needs a bench-only DC loop on it (an ideal loop behind a very large inductor: closed at DC, open at every frequency of interest and during the transient). In use it is left open.

## Values per corner: schematic

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua | dc_gain_db_iref | ugf_mhz_iref | phase_margin_deg_iref | pm_beta_deg_iref | swing_vpk_diff_iref | supply_current_ua_iref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.4 MHz) | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.4 MHz) | >= 60 deg | >= 60 deg | >= 0.5 V | <= 120 uA |
| mos_tt-cap_typ-res_typ | 62.8 (x-check 62.801, agrees) | 27.376 (x-check 27.324, agrees) | 74.364 (x-check 74.273, agrees) | 79.918 (x-check 79.737, agrees) | 72.79 (x-check 74.73, agrees) | 16.935 (x-check 14.775, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.7973 (x-check 7.7915, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.655, agrees) | 62.807 (x-check 62.801, agrees) | 29.683 (x-check 29.532, agrees) | 74.34 (x-check 74.364, agrees) | 79.903 (x-check 79.918, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_ss-cap_wcs-res_wcs | 62.893 (x-check 62.894, agrees) | 26.737 (x-check 26.667, agrees) | 74.474 (x-check 74.352, agrees) | 79.981 (x-check 79.809, agrees) | 73.444 (x-check 77.01, agrees) | 17.378 (x-check 14.775, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.5766 (x-check 6.5726, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.069, agrees) | 62.806 (x-check 62.895, agrees) | 26.772 (x-check 28.669, agrees) | 74.778 (x-check 74.474, agrees) | 80.191 (x-check 79.981, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ff-cap_bcs-res_bcs | 62.692 (x-check 62.694, agrees) | 28.343 (x-check 28.314, agrees) | 74.246 (x-check 74.185, agrees) | 79.849 (x-check 79.658, agrees) | 72.013 (x-check 72.839, agrees) | 16.609 (x-check 14.775, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.2609 (x-check 9.25, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.298, agrees) | 62.788 (x-check 62.694, agrees) | 33.052 (x-check 30.457, agrees) | 73.849 (x-check 74.246, agrees) | 79.58 (x-check 79.849, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| worst | low 62.692 at mos_ff-cap_bcs-res_bcs | low 26.737 at mos_ss-cap_wcs-res_wcs | low 74.246 at mos_ff-cap_bcs-res_bcs | low 79.849 at mos_ff-cap_bcs-res_bcs | high 73.444 at mos_ss-cap_wcs-res_wcs | low 16.609 at mos_ff-cap_bcs-res_bcs | low 0.55187 at mos_ff-cap_bcs-res_bcs | high 9.2609 at mos_ff-cap_bcs-res_bcs | high 4.0475 at mos_tt-cap_typ-res_typ | high 85.296 at mos_ff-cap_bcs-res_bcs | low 62.788 at mos_ff-cap_bcs-res_bcs | low 26.772 at mos_ss-cap_wcs-res_wcs | low 73.849 at mos_ff-cap_bcs-res_bcs | low 79.58 at mos_ff-cap_bcs-res_bcs | low 0.52713 at mos_ff-cap_bcs-res_bcs | high 95.159 at mos_ff-cap_bcs-res_bcs |

## Values per corner: extracted

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua | dc_gain_db_iref | ugf_mhz_iref | phase_margin_deg_iref | pm_beta_deg_iref | swing_vpk_diff_iref | supply_current_ua_iref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.4 MHz) | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA | >= 61.6 dB (need >= 56.2 dB) | >= 17.2 MHz (need >= 11.4 MHz) | >= 60 deg | >= 60 deg | >= 0.5 V | <= 120 uA |
| mos_tt-cap_typ-res_typ | 63.839 (x-check 63.84, agrees) | 23.674 (x-check 23.626, agrees) | 69.16 (x-check 69.033, agrees) | 76.31 (x-check 76.148, agrees) | 94.589 (x-check 79.461, agrees) | 15.546 (x-check 14.775, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.1128 (x-check 9.1262, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.844 (x-check 63.84, agrees) | 26.843 (x-check 26.752, agrees) | 69.139 (x-check 69.16, agrees) | 76.297 (x-check 76.31, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_ss-cap_wcs-res_wcs | 63.895 (x-check 63.895, agrees) | 23.625 (x-check 23.548, agrees) | 69.183 (x-check 69.075, agrees) | 76.308 (x-check 76.201, agrees) | 100.62 (x-check 83.229, agrees) | 15.42 (x-check 14.775, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1981 (x-check 8.2144, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.105, agrees) | 63.776 (x-check 63.896, agrees) | 24.22 (x-check 25.98, agrees) | 69.605 (x-check 69.183, agrees) | 76.617 (x-check 76.308, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ff-cap_bcs-res_bcs | 63.778 (x-check 63.78, agrees) | 24.396 (x-check 24.357, agrees) | 69.142 (x-check 68.996, agrees) | 76.306 (x-check 76.1, agrees) | 88.067 (x-check 76.76, agrees) | 14.788 (x-check 14.775, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.559 (x-check 10.568, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.175, agrees) | 63.906 (x-check 63.78, agrees) | 29.874 (x-check 27.582, agrees) | 68.616 (x-check 69.142, agrees) | 75.94 (x-check 76.306, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| worst | low 63.778 at mos_ff-cap_bcs-res_bcs | low 23.625 at mos_ss-cap_wcs-res_wcs | low 69.142 at mos_ff-cap_bcs-res_bcs | low 76.306 at mos_ff-cap_bcs-res_bcs | high 100.62 at mos_ss-cap_wcs-res_wcs | low 14.788 at mos_ff-cap_bcs-res_bcs | low 0.54986 at mos_ff-cap_bcs-res_bcs | high 10.559 at mos_ff-cap_bcs-res_bcs | high 4.0475 at mos_tt-cap_typ-res_typ | high 84.173 at mos_ff-cap_bcs-res_bcs | low 63.776 at mos_ss-cap_wcs-res_wcs | low 24.22 at mos_ss-cap_wcs-res_wcs | low 68.616 at mos_ff-cap_bcs-res_bcs | low 75.94 at mos_ff-cap_bcs-res_bcs | low 0.52448 at mos_ff-cap_bcs-res_bcs | high 93.597 at mos_ff-cap_bcs-res_bcs |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |

## Layout

Bounding box 127.33 x 61.28 um = 0.0078 mm2 (build/<b>/layout/layout.json of `python3 -m oxstep layout --block ota` at fdee7458f8c837deafd78cc85f0795eb70a1d806-dirty); the specification's R6 bounds the whole subsystem's top-level bounding box at 0.06 mm2: this block alone is 13 % of it.

![ota layout](ota_layout.png)

