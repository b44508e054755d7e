# ota: datasheet

Written by `python3 -m oxstep datasheet --block ota --form full` from `blocks/ota/datasheet.yaml` (limits, benches, derivations) and the results under `build/ota/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block ota --form full` |
| corner set | full (45 corners) |
| git commit | 30e1a6e050a8179b3e3e7bf2c93a2c871ad76770-dirty |
| date | 2026-12-18 04:47 UTC |
| figure check | PASS |
| results, schematic | `python3 -m oxstep sim --block ota --form full --jobs 8`, form full, commit 30acb01e1942d4da0cd7fdef4187f6cd0878c192-dirty, date 2026-12-18 04:18 UTC, netlist build/ota/ota.spice, benches ac, ac_iref, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |
| results, extracted | `python3 -m oxstep pexsim --block ota --form full --jobs 8`, form full, commit 30acb01e1942d4da0cd7fdef4187f6cd0878c192-dirty, date 2026-12-18 04:25 UTC, netlist build/ota/pex/ota_pex.spice, benches ac, ac_iref, ac_phi2, cmbal, cmfb, dc, step, supply, tones, tones_phi2 |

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
| dc_gain_db | open-loop differential DC gain at balance | >= 61.6 dB | ac, ac_phi2 (\|A\| at 1 Hz; the lower of the two) | dc: slope of the open-loop DC transfer at vod = 0 | abs(value - x) <= 0.5 dB | low 62.385 at mos_sf-cap_typ-res_typ | low 63.441 at mos_sf-cap_typ-res_typ | pass |
| ugf_mhz | unity-gain frequency with the worst integrator's load C_L + C_f(1-beta), the lower of the two static clock phases | >= 17.2 MHz | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): \|vod/vid\| = 1 interpolated between the transient's tones | 0.95 <= value/x <= 1.05 | low 31.564 at mos_sf-cap_wcs-res_typ | low 26.691 at mos_sf-cap_wcs-res_typ | pass |
| phase_margin_deg | phase margin at the UGF (unity feedback, the worst case of any beta), the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 | tones (or tones_phi2, the phase of the figure): 180 deg plus the phase of vod/vid interpolated at its \|A\| = 1 | abs(value - x) <= 3 deg | low 70.805 at mos_fs-cap_bcs-res_typ | low 65.121 at mos_fs-cap_bcs-res_typ | pass |
| pm_beta_deg | phase margin of the loop gain beta*A of the worst integrator, the lower of the two static clock phases | >= 60 deg | ac, ac_phi2 (phase at \|A\| = 1/beta) | tones (or tones_phi2): 180 deg plus the phase of vod/vid interpolated at \|A\| = 1/beta | abs(value - x) <= 3 deg | low 81.705 at mos_fs-cap_bcs-res_typ | low 78.837 at mos_fs-cap_bcs-res_typ | pass |
| settling_ns | settling of the 0.4 V differential output step to 0.1 %, worst of up and down, in the worst integrator with the CMFB clocked | <= 302.5 ns | step | ac_phi2 (the settling phase): ln(1000)/(2 pi f_beta), f_beta where \|A\| = 1/beta (linear settling only) | 0.8 <= value/x <= 1.25 | high 82.661 at mos_ss-cap_wcs-res_typ | high 97.977 at mos_ss-cap_wcs-res_typ | pass |
| slew_v_per_us | differential slew rate of the large step, worst of up and down | >= 6.7 V/us | step | design currents over load: (I_in + min(I_in, I_br))/C_Leff | 0.7 <= value/x <= 1.4 | low 16.779 at mos_fs-cap_wcs-res_typ | low 13.687 at mos_sf-cap_wcs-res_typ | pass |
| swing_vpk_diff | linear swing: the smaller output level (peak differential), positive or negative, at which the incremental open-loop gain is 6 dB below its value at balance | >= 0.5 V | ac, ac_phi2 (gain at output levels; the lower of the two) | dc: incremental gain from the DC transfer sweep | abs(value - x) <= 0.05 V | low 0.55187 at mos_ff-cap_typ-res_typ | low 0.54986 at mos_ff-cap_typ-res_typ | pass |
| cm_error_mv | largest \|output common mode - vcm\| over the last clock period after 20 periods of the clocked CMFB | <= 20 mV | cmfb | cmbal: the same measure after 12 periods started from balance with the inputs where the cmfb bench's inputs end (a second transient that reaches the same periodic state from another start; it shares the simulator and the measure, so it does not check them) | 0.85 <= value/x <= 1.15 | high 9.0129 at mos_ff-cap_bcs-res_typ | high 10.191 at mos_ff-cap_bcs-res_typ | pass |
| cmfb_settle_us | time until the output common mode, sampled at the end of each phase 1, stays within 1 mV of its final value, from a 50 mV initial error | <= 10 us | cmfb | computed from the capacitors: each phase 2 leaves C2/(C1+C2) of the error; settled at the sample of period ceil(ln(e0/tol)/ln((C1+C2)/C2)) | abs(value - x) <= 0.9375 us | high 4.0475 at mos_tt-cap_typ-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | pass |
| supply_current_ua | current from the 1.2 V supply, the bench's ibias source included | <= 120 uA | supply (operating point) | supply: average over 8 clocked periods | 0.98 <= value/x <= 1.02 | high 85.296 at mos_ff-cap_typ-res_typ | high 84.173 at mos_ff-cap_typ-res_typ | pass |
| dc_gain_db_iref | open-loop differential DC gain at balance, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 61.6 dB | ac_iref (\|A\| at 1 Hz) | ac (phase 1, the ideal source): the same gain | abs(value - x) <= 1 dB | low 62.275 at mos_sf-cap_typ-res_wcs | low 63.302 at mos_sf-cap_typ-res_wcs | pass |
| ugf_mhz_iref | unity-gain frequency with the worst integrator's load, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 17.2 MHz | ac_iref | ac (phase 1, the ideal source): the same UGF | 0.8 <= value/x <= 1.25 | low 32.095 at mos_ss-cap_wcs-res_wcs | low 28.354 at mos_ss-cap_wcs-res_wcs | pass |
| phase_margin_deg_iref | phase margin at the UGF (unity feedback), phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 60 deg | ac_iref | ac (phase 1, the ideal source): the same phase margin | abs(value - x) <= 3 deg | low 70.367 at mos_fs-cap_bcs-res_bcs | low 64.563 at mos_fs-cap_bcs-res_bcs | pass |
| pm_beta_deg_iref | phase margin of the worst integrator's loop gain beta*A, phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 60 deg | ac_iref (phase at \|A\| = 1/beta) | ac (phase 1, the ideal source): the same phase margin | abs(value - x) <= 3 deg | low 81.497 at mos_fs-cap_bcs-res_bcs | low 78.55 at mos_fs-cap_bcs-res_bcs | pass |
| swing_vpk_diff_iref | linear swing (output level at which the incremental open-loop gain is 6 dB below its value at balance), phase 1 held high, pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | >= 0.5 V | ac_iref (gain at output levels) | ac (phase 1, the ideal source): the same swing | abs(value - x) <= 0.05 V | low 0.52713 at mos_ff-cap_typ-res_bcs | low 0.52448 at mos_ff-cap_typ-res_bcs | pass |
| supply_current_ua_iref | current the OTA takes from the 1.2 V supply at the operating point (phase 1 high): its vdd pin plus its ibias current from B1 (as the ideal benches count their source); B1's own current left out; pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of the ideal 10 uA source | <= 120 uA | ac_iref (0 V ammeters on the OTA's vdd pin and on iout1) | supply (the ideal source): its operating point's supply current | 0.8 <= value/x <= 1.25 | high 95.159 at mos_ff-cap_typ-res_bcs | high 93.597 at mos_ff-cap_typ-res_bcs | pass |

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

### dc_gain_db_iref

the OTA's own limit for the same quantity (the dc_gain_db entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

### ugf_mhz_iref

the OTA's own limit for the same quantity (the ugf_mhz entry): the budget holds with the bias the biquad gives it, B1's 9 to 11.3 uA over the corners, not only with the bench's ideal 10 uA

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

Biquad: the thesis's fully differential Fleischer-Laker low-pass (Practical Design of Analog Sinewave Generators, section 3.3.2 A, Table 3.10: CA 5.194, CB 12.749, CC 1, CD 2.574, CF 1.014, CJ 2; f0 = fclk/16, Q = 5, 6 dB peak), the same f0/fclk and Q as B3's; its ratios are ESTIMATES until B3 is sized. Input array (section 3.3.2 B): C_jk = CJ sin(k pi/8), k = 1..4. Unit capacitor C_u = 100 fF (estimate): the smallest array element CJ sin(pi/8) = 76.5 fF (51 um2 of cap_cmim) has a sigma of 0.13 % from the kit notes' 0.13 % pair sigma at 10x10 um (the thesis asks below 1 % step error for 70 dB); kT/C of C_u is 204 uV rms, far below a coherent FFT bin's level at -62 dBc (S2). Parasitics (estimates): 30 fF switches and wiring plus 20 fF OTA input at each virtual ground; 30 fF at each output; the CMFB capacitors C2 (always) and C1 (phase 2) add 151 fF per output; the biquad output drives an estimated 200 fF.

### worst_integrator

Integrator 1 (feedback CD; inputs CJ at its largest level and CC; load CA): C_f 257.4 fF, C_in 300.0 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.424; C_L 700.6 fF, C_Leff = C_L + C_f(1-beta) = 849.0 fF; C_Leff/beta = 2003 fF. Integrator 2 (feedback CB; inputs CA and CF; load CC and the output): C_f 1274.9 fF, C_in 620.8 fF, C_p 50.0 fF, beta = C_f/(C_f+C_in+C_p) = 0.655; C_L 481.2 fF, C_Leff = C_L + C_f(1-beta) = 920.8 fF; C_Leff/beta = 1405 fF. Worst (largest C_Leff/beta, slowest): integrator 1 (feedback CD).

### settling

fclk = 1.6 MHz, period 625.0 ns; one phase minus an estimated 10 ns non-overlap: t_phase = 302.5 ns. Settling to 0.1 % takes ln(1000) = 6.91 time constants; half of t_phase goes to small-signal settling (the rest to slewing, the second pole and parasitics after extraction): tau <= 21.9 ns, closed-loop bandwidth >= 7.27 MHz, UGF with the worst load >= f_cl/beta = 17.15 MHz (gm >= 2 pi UGF C_Leff = 91 uS).

### currents

gm >= 91 uS: NMOS input pair at I_in = 10 uA each; at its density 0.83 uA/um (W/L 12/1) the measured table gives gm/Id = 19.0, so gm = 190 uS, a margin for the slow corners and for C_in,OTA; output branches I_br = 5 uA each (below I_in: the NMOS side's output resistance, set by the kit's low NMOS Early voltage, doubles; slewing up is then limited to I_br per output, enough for slew_v_per_us).

### operating_points

design current, density and gm/Id read from the measured tables (blocks/ota/device_char.json, made by blocks/ota/characterize.py: one device, W = 5 um, |Vds| = 0.3 V, mos_tt, 27 C, gm by differentiating Id(Vgs) in 5 mV steps): tail nmos 12/1 um at 20 uA, 1.67 uA/um, gm/Id 15.3; input nmos 12/1 um at 10 uA, 0.83 uA/um, gm/Id 19.0; icas nmos 6/0.5 um at 10 uA, 1.67 uA/um, gm/Id 18.4; top pmos 64/2 um at 15 uA, 0.23 uA/um, gm/Id 15.1; pcas pmos 10/1 um at 5 uA, 0.50 uA/um, gm/Id 14.6; ncas nmos 8/2 um at 5 uA, 0.62 uA/um, gm/Id 17.1; sink nmos 8/3 um at 5 uA, 0.62 uA/um, gm/Id 15.0

### topology

Topology (Practical Design of Analog Sinewave Generators, section 3.3.3: a one-stage folded cascode with dynamic SC common-mode feedback), here with an NMOS input pair folded into PMOS sources: - at 1.2 V the NMOS of this kit has a low Early voltage (about 2 to 3 V at |Vds| = 0.3 V, measured by blocks/ota/characterize.py) while the PMOS has about 5 to 6 V; folding the input pair's current into the PMOS side keeps the NMOS output branch free of the input pair's conductance, which gives the larger output resistance of the two folded-cascode variants; - the input common mode is then vcm (0.6 V), the same voltage the biquad's switches use for the output common mode, so the biquad needs one reference only. CMFB: the dynamic SC circuit of the thesis (its Figure 3.23b): sense capacitors C2 from each output to the CMFB node (gates of the NMOS output sinks), refresh capacitors C1 charged to (vcm - vbref) in phi1 and put in parallel with C2 in phi2. vbref comes from a half-scale replica of one half of the OTA (top source, input-pair and tail replicas, both cascodes, sink), so that the output common mode equals vcm when the sinks' gate sits at vbref. The CMFB node is also brought out as pin `cmfb`: it is a capacitive node with no DC path, so every DC operating point (AC and DC benches, the start of every transient here and in the biquad) needs a bench-only DC loop on it (an ideal loop behind a very large inductor: closed at DC, open at every frequency of interest and during the transient). In use it is left open.

## Values per corner: schematic

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua | dc_gain_db_iref | ugf_mhz_iref | phase_margin_deg_iref | pm_beta_deg_iref | swing_vpk_diff_iref | supply_current_ua_iref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | >= 0.5 V | <= 120 uA |
| mos_tt-cap_typ-res_typ | 62.8 (x-check 62.801, agrees) | 32.467 (x-check 32.414, agrees) | 71.299 (x-check 71.049, agrees) | 81.925 (x-check 81.894, agrees) | 79.191 (x-check 78.981, agrees) | 16.99 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.4237 (x-check 7.4207, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.807 (x-check 62.801, agrees) | 35.618 (x-check 35.435, agrees) | 71.269 (x-check 71.299, agrees) | 81.913 (x-check 81.925, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_tt-cap_typ-res_wcs | 62.8 (x-check 62.801, agrees) | 32.467 (x-check 32.414, agrees) | 71.299 (x-check 71.049, agrees) | 81.925 (x-check 81.894, agrees) | 79.191 (x-check 78.981, agrees) | 16.99 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.4237 (x-check 7.4207, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.719 (x-check 62.801, agrees) | 33.39 (x-check 35.435, agrees) | 71.614 (x-check 71.299, agrees) | 82.082 (x-check 81.925, agrees) | 0.56609 (x-check 0.5534, agrees) | 76.179 (x-check 82.653, agrees) |
| mos_tt-cap_typ-res_bcs | 62.8 (x-check 62.801, agrees) | 32.467 (x-check 32.414, agrees) | 71.299 (x-check 71.049, agrees) | 81.925 (x-check 81.894, agrees) | 79.191 (x-check 78.981, agrees) | 16.99 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 7.4237 (x-check 7.4207, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.882 (x-check 62.801, agrees) | 38.329 (x-check 35.435, agrees) | 70.846 (x-check 71.299, agrees) | 81.728 (x-check 81.925, agrees) | 0.53026 (x-check 0.5534, agrees) | 91.792 (x-check 82.653, agrees) |
| mos_tt-cap_wcs-res_typ | 62.8 (x-check 62.801, agrees) | 31.945 (x-check 31.918, agrees) | 71.458 (x-check 71.231, agrees) | 81.999 (x-check 81.964, agrees) | 80.893 (x-check 80.28, agrees) | 16.961 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 6.8736 (x-check 6.8713, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.807 (x-check 62.801, agrees) | 35.298 (x-check 35.128, agrees) | 71.434 (x-check 71.458, agrees) | 81.987 (x-check 81.999, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_tt-cap_wcs-res_wcs | 62.8 (x-check 62.801, agrees) | 31.945 (x-check 31.918, agrees) | 71.458 (x-check 71.231, agrees) | 81.999 (x-check 81.964, agrees) | 80.893 (x-check 80.28, agrees) | 16.961 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 6.8736 (x-check 6.8713, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.719 (x-check 62.801, agrees) | 33.085 (x-check 35.128, agrees) | 71.778 (x-check 71.458, agrees) | 82.16 (x-check 81.999, agrees) | 0.56609 (x-check 0.5534, agrees) | 76.179 (x-check 82.653, agrees) |
| mos_tt-cap_wcs-res_bcs | 62.8 (x-check 62.801, agrees) | 31.945 (x-check 31.918, agrees) | 71.458 (x-check 71.231, agrees) | 81.999 (x-check 81.964, agrees) | 80.893 (x-check 80.28, agrees) | 16.961 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 6.8736 (x-check 6.8713, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.882 (x-check 62.801, agrees) | 37.987 (x-check 35.128, agrees) | 71.013 (x-check 71.458, agrees) | 81.807 (x-check 81.999, agrees) | 0.53026 (x-check 0.5534, agrees) | 91.792 (x-check 82.653, agrees) |
| mos_tt-cap_bcs-res_typ | 62.8 (x-check 62.801, agrees) | 33.001 (x-check 32.929, agrees) | 71.125 (x-check 70.865, agrees) | 81.849 (x-check 81.824, agrees) | 77.494 (x-check 77.685, agrees) | 17.275 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 8.0888 (x-check 8.0841, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.807 (x-check 62.801, agrees) | 35.962 (x-check 35.773, agrees) | 71.093 (x-check 71.125, agrees) | 81.838 (x-check 81.849, agrees) | 0.55239 (x-check 0.5534, agrees) | 83.219 (x-check 82.653, agrees) |
| mos_tt-cap_bcs-res_wcs | 62.8 (x-check 62.801, agrees) | 33.001 (x-check 32.929, agrees) | 71.125 (x-check 70.865, agrees) | 81.849 (x-check 81.824, agrees) | 77.494 (x-check 77.685, agrees) | 17.275 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 8.0888 (x-check 8.0841, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.719 (x-check 62.801, agrees) | 33.698 (x-check 35.773, agrees) | 71.448 (x-check 71.125, agrees) | 82.003 (x-check 81.849, agrees) | 0.56609 (x-check 0.5534, agrees) | 76.179 (x-check 82.653, agrees) |
| mos_tt-cap_bcs-res_bcs | 62.8 (x-check 62.801, agrees) | 33.001 (x-check 32.929, agrees) | 71.125 (x-check 70.865, agrees) | 81.849 (x-check 81.824, agrees) | 77.494 (x-check 77.685, agrees) | 17.275 (x-check 17.669, agrees) | 0.5534 (x-check 0.55452, agrees) | 8.0888 (x-check 8.0841, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.653 (x-check 82.654, agrees) | 62.882 (x-check 62.801, agrees) | 38.674 (x-check 35.773, agrees) | 70.677 (x-check 71.125, agrees) | 81.648 (x-check 81.849, agrees) | 0.53026 (x-check 0.5534, agrees) | 91.792 (x-check 82.653, agrees) |
| mos_ss-cap_typ-res_typ | 62.893 (x-check 62.894, agrees) | 32.203 (x-check 32.135, agrees) | 71.267 (x-check 71.07, agrees) | 81.909 (x-check 81.866, agrees) | 80.832 (x-check 80.353, agrees) | 17.181 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.5351 (x-check 6.5347, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.891 (x-check 62.895, agrees) | 34.606 (x-check 34.712, agrees) | 71.283 (x-check 71.267, agrees) | 81.917 (x-check 81.909, agrees) | 0.55676 (x-check 0.55611, agrees) | 79.726 (x-check 80.067, agrees) |
| mos_ss-cap_typ-res_wcs | 62.893 (x-check 62.894, agrees) | 32.203 (x-check 32.135, agrees) | 71.267 (x-check 71.07, agrees) | 81.909 (x-check 81.866, agrees) | 80.832 (x-check 80.353, agrees) | 17.181 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.5351 (x-check 6.5347, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.806 (x-check 62.895, agrees) | 32.399 (x-check 34.712, agrees) | 71.641 (x-check 71.267, agrees) | 82.087 (x-check 81.909, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ss-cap_typ-res_bcs | 62.893 (x-check 62.894, agrees) | 32.203 (x-check 32.135, agrees) | 71.267 (x-check 71.07, agrees) | 81.909 (x-check 81.866, agrees) | 80.832 (x-check 80.353, agrees) | 17.181 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.5351 (x-check 6.5347, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.962 (x-check 62.895, agrees) | 37.21 (x-check 34.712, agrees) | 70.885 (x-check 71.267, agrees) | 81.747 (x-check 81.909, agrees) | 0.53667 (x-check 0.55611, agrees) | 87.963 (x-check 80.067, agrees) |
| mos_ss-cap_wcs-res_typ | 62.893 (x-check 62.894, agrees) | 31.776 (x-check 31.723, agrees) | 71.429 (x-check 71.255, agrees) | 81.985 (x-check 81.937, agrees) | 82.661 (x-check 81.638, agrees) | 17.017 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.0772 (x-check 6.0771, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.891 (x-check 62.895, agrees) | 34.301 (x-check 34.407, agrees) | 71.445 (x-check 71.429, agrees) | 81.993 (x-check 81.985, agrees) | 0.55676 (x-check 0.55611, agrees) | 79.726 (x-check 80.067, agrees) |
| mos_ss-cap_wcs-res_wcs | 62.893 (x-check 62.894, agrees) | 31.776 (x-check 31.723, agrees) | 71.429 (x-check 71.255, agrees) | 81.985 (x-check 81.937, agrees) | 82.661 (x-check 81.638, agrees) | 17.017 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.0772 (x-check 6.0771, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.806 (x-check 62.895, agrees) | 32.095 (x-check 34.407, agrees) | 71.809 (x-check 71.429, agrees) | 82.159 (x-check 81.985, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ss-cap_wcs-res_bcs | 62.893 (x-check 62.894, agrees) | 31.776 (x-check 31.723, agrees) | 71.429 (x-check 71.255, agrees) | 81.985 (x-check 81.937, agrees) | 82.661 (x-check 81.638, agrees) | 17.017 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 6.0772 (x-check 6.0771, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.962 (x-check 62.895, agrees) | 36.869 (x-check 34.407, agrees) | 71.056 (x-check 71.429, agrees) | 81.829 (x-check 81.985, agrees) | 0.53667 (x-check 0.55611, agrees) | 87.963 (x-check 80.067, agrees) |
| mos_ss-cap_bcs-res_typ | 62.893 (x-check 62.894, agrees) | 32.649 (x-check 32.567, agrees) | 71.104 (x-check 70.883, agrees) | 81.832 (x-check 81.794, agrees) | 79.012 (x-check 79.077, agrees) | 17.291 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 7.0867 (x-check 7.0856, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.891 (x-check 62.895, agrees) | 34.914 (x-check 35.021, agrees) | 71.119 (x-check 71.104, agrees) | 81.839 (x-check 81.832, agrees) | 0.55676 (x-check 0.55611, agrees) | 79.726 (x-check 80.067, agrees) |
| mos_ss-cap_bcs-res_wcs | 62.893 (x-check 62.894, agrees) | 32.649 (x-check 32.567, agrees) | 71.104 (x-check 70.883, agrees) | 81.832 (x-check 81.794, agrees) | 79.012 (x-check 79.077, agrees) | 17.291 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 7.0867 (x-check 7.0856, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.806 (x-check 62.895, agrees) | 32.706 (x-check 35.021, agrees) | 71.471 (x-check 71.104, agrees) | 82.015 (x-check 81.832, agrees) | 0.57118 (x-check 0.55611, agrees) | 72.954 (x-check 80.067, agrees) |
| mos_ss-cap_bcs-res_bcs | 62.893 (x-check 62.894, agrees) | 32.649 (x-check 32.567, agrees) | 71.104 (x-check 70.883, agrees) | 81.832 (x-check 81.794, agrees) | 79.012 (x-check 79.077, agrees) | 17.291 (x-check 17.669, agrees) | 0.55611 (x-check 0.55794, agrees) | 7.0867 (x-check 7.0856, agrees) | 4.0475 (x-check 4.0475, agrees) | 80.067 (x-check 80.068, agrees) | 62.962 (x-check 62.895, agrees) | 37.554 (x-check 35.021, agrees) | 70.713 (x-check 71.104, agrees) | 81.665 (x-check 81.832, agrees) | 0.53667 (x-check 0.55611, agrees) | 87.963 (x-check 80.067, agrees) |
| mos_ff-cap_typ-res_typ | 62.692 (x-check 62.694, agrees) | 33.158 (x-check 33.084, agrees) | 71.278 (x-check 71.01, agrees) | 81.934 (x-check 81.917, agrees) | 78.246 (x-check 77.26, agrees) | 17.483 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 8.2367 (x-check 8.2297, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.706 (x-check 62.694, agrees) | 36.644 (x-check 36.309, agrees) | 71.223 (x-check 71.278, agrees) | 81.915 (x-check 81.934, agrees) | 0.55012 (x-check 0.55187, agrees) | 86.32 (x-check 85.296, agrees) |
| mos_ff-cap_typ-res_wcs | 62.692 (x-check 62.694, agrees) | 33.158 (x-check 33.084, agrees) | 71.278 (x-check 71.01, agrees) | 81.934 (x-check 81.917, agrees) | 78.246 (x-check 77.26, agrees) | 17.483 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 8.2367 (x-check 8.2297, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.61 (x-check 62.694, agrees) | 34.293 (x-check 36.309, agrees) | 71.599 (x-check 71.278, agrees) | 82.075 (x-check 81.934, agrees) | 0.56341 (x-check 0.55187, agrees) | 79.06 (x-check 85.296, agrees) |
| mos_ff-cap_typ-res_bcs | 62.692 (x-check 62.694, agrees) | 33.158 (x-check 33.084, agrees) | 71.278 (x-check 71.01, agrees) | 81.934 (x-check 81.917, agrees) | 78.246 (x-check 77.26, agrees) | 17.483 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 8.2367 (x-check 8.2297, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.788 (x-check 62.694, agrees) | 39.371 (x-check 36.309, agrees) | 70.822 (x-check 71.278, agrees) | 81.716 (x-check 81.934, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| mos_ff-cap_wcs-res_typ | 62.692 (x-check 62.694, agrees) | 32.615 (x-check 32.558, agrees) | 71.45 (x-check 71.189, agrees) | 82.007 (x-check 81.985, agrees) | 79.878 (x-check 78.575, agrees) | 17.176 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 7.5949 (x-check 7.5888, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.706 (x-check 62.694, agrees) | 36.302 (x-check 35.967, agrees) | 71.394 (x-check 71.45, agrees) | 81.987 (x-check 82.007, agrees) | 0.55012 (x-check 0.55187, agrees) | 86.32 (x-check 85.296, agrees) |
| mos_ff-cap_wcs-res_wcs | 62.692 (x-check 62.694, agrees) | 32.615 (x-check 32.558, agrees) | 71.45 (x-check 71.189, agrees) | 82.007 (x-check 81.985, agrees) | 79.878 (x-check 78.575, agrees) | 17.176 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 7.5949 (x-check 7.5888, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.61 (x-check 62.694, agrees) | 33.986 (x-check 35.967, agrees) | 71.76 (x-check 71.45, agrees) | 82.151 (x-check 82.007, agrees) | 0.56341 (x-check 0.55187, agrees) | 79.06 (x-check 85.296, agrees) |
| mos_ff-cap_wcs-res_bcs | 62.692 (x-check 62.694, agrees) | 32.615 (x-check 32.558, agrees) | 71.45 (x-check 71.189, agrees) | 82.007 (x-check 81.985, agrees) | 79.878 (x-check 78.575, agrees) | 17.176 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 7.5949 (x-check 7.5888, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.788 (x-check 62.694, agrees) | 39.028 (x-check 35.967, agrees) | 70.986 (x-check 71.45, agrees) | 81.794 (x-check 82.007, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| mos_ff-cap_bcs-res_typ | 62.692 (x-check 62.694, agrees) | 33.712 (x-check 33.628, agrees) | 71.104 (x-check 70.829, agrees) | 81.86 (x-check 81.848, agrees) | 76.621 (x-check 75.879, agrees) | 17.806 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.0129 (x-check 9.004, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.706 (x-check 62.694, agrees) | 36.989 (x-check 36.653, agrees) | 71.05 (x-check 71.104, agrees) | 81.836 (x-check 81.86, agrees) | 0.55012 (x-check 0.55187, agrees) | 86.32 (x-check 85.296, agrees) |
| mos_ff-cap_bcs-res_wcs | 62.692 (x-check 62.694, agrees) | 33.712 (x-check 33.628, agrees) | 71.104 (x-check 70.829, agrees) | 81.86 (x-check 81.848, agrees) | 76.621 (x-check 75.879, agrees) | 17.806 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.0129 (x-check 9.004, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.61 (x-check 62.694, agrees) | 34.602 (x-check 36.653, agrees) | 71.436 (x-check 71.104, agrees) | 81.998 (x-check 81.86, agrees) | 0.56341 (x-check 0.55187, agrees) | 79.06 (x-check 85.296, agrees) |
| mos_ff-cap_bcs-res_bcs | 62.692 (x-check 62.694, agrees) | 33.712 (x-check 33.628, agrees) | 71.104 (x-check 70.829, agrees) | 81.86 (x-check 81.848, agrees) | 76.621 (x-check 75.879, agrees) | 17.806 (x-check 17.669, agrees) | 0.55187 (x-check 0.55254, agrees) | 9.0129 (x-check 9.004, agrees) | 4.0475 (x-check 4.0475, agrees) | 85.296 (x-check 85.297, agrees) | 62.788 (x-check 62.694, agrees) | 39.718 (x-check 36.653, agrees) | 70.656 (x-check 71.104, agrees) | 81.638 (x-check 81.86, agrees) | 0.52713 (x-check 0.55187, agrees) | 95.159 (x-check 85.296, agrees) |
| mos_sf-cap_typ-res_typ | 62.385 (x-check 62.385, agrees) | 32.081 (x-check 32.047, agrees) | 71.587 (x-check 71.366, agrees) | 82.064 (x-check 82.027, agrees) | 80.335 (x-check 79.896, agrees) | 17.056 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.6165 (x-check 6.6153, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.388 (x-check 62.386, agrees) | 35.112 (x-check 35.056, agrees) | 71.579 (x-check 71.587, agrees) | 82.059 (x-check 82.064, agrees) | 0.55473 (x-check 0.55507, agrees) | 82.752 (x-check 82.564, agrees) |
| mos_sf-cap_typ-res_wcs | 62.385 (x-check 62.385, agrees) | 32.081 (x-check 32.047, agrees) | 71.587 (x-check 71.366, agrees) | 82.064 (x-check 82.027, agrees) | 80.335 (x-check 79.896, agrees) | 17.056 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.6165 (x-check 6.6153, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.275 (x-check 62.386, agrees) | 32.892 (x-check 35.056, agrees) | 71.93 (x-check 71.587, agrees) | 82.236 (x-check 82.064, agrees) | 0.56875 (x-check 0.55507, agrees) | 75.758 (x-check 82.564, agrees) |
| mos_sf-cap_typ-res_bcs | 62.385 (x-check 62.385, agrees) | 32.081 (x-check 32.047, agrees) | 71.587 (x-check 71.366, agrees) | 82.064 (x-check 82.027, agrees) | 80.335 (x-check 79.896, agrees) | 17.056 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.6165 (x-check 6.6153, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.489 (x-check 62.386, agrees) | 37.788 (x-check 35.056, agrees) | 71.161 (x-check 71.587, agrees) | 81.88 (x-check 82.064, agrees) | 0.53372 (x-check 0.55507, agrees) | 91.265 (x-check 82.564, agrees) |
| mos_sf-cap_wcs-res_typ | 62.385 (x-check 62.385, agrees) | 31.564 (x-check 31.547, agrees) | 71.745 (x-check 71.547, agrees) | 82.138 (x-check 82.097, agrees) | 82.037 (x-check 81.225, agrees) | 17.029 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.1344 (x-check 6.1342, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.388 (x-check 62.386, agrees) | 34.806 (x-check 34.749, agrees) | 71.737 (x-check 71.745, agrees) | 82.134 (x-check 82.138, agrees) | 0.55473 (x-check 0.55507, agrees) | 82.752 (x-check 82.564, agrees) |
| mos_sf-cap_wcs-res_wcs | 62.385 (x-check 62.385, agrees) | 31.564 (x-check 31.547, agrees) | 71.745 (x-check 71.547, agrees) | 82.138 (x-check 82.097, agrees) | 82.037 (x-check 81.225, agrees) | 17.029 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.1344 (x-check 6.1342, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.275 (x-check 62.386, agrees) | 32.587 (x-check 34.749, agrees) | 72.094 (x-check 71.745, agrees) | 82.308 (x-check 82.138, agrees) | 0.56875 (x-check 0.55507, agrees) | 75.758 (x-check 82.564, agrees) |
| mos_sf-cap_wcs-res_bcs | 62.385 (x-check 62.385, agrees) | 31.564 (x-check 31.547, agrees) | 71.745 (x-check 71.547, agrees) | 82.138 (x-check 82.097, agrees) | 82.037 (x-check 81.225, agrees) | 17.029 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 6.1344 (x-check 6.1342, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.489 (x-check 62.386, agrees) | 37.446 (x-check 34.749, agrees) | 71.328 (x-check 71.745, agrees) | 81.96 (x-check 82.138, agrees) | 0.53372 (x-check 0.55507, agrees) | 91.265 (x-check 82.564, agrees) |
| mos_sf-cap_bcs-res_typ | 62.385 (x-check 62.385, agrees) | 32.617 (x-check 32.558, agrees) | 71.427 (x-check 71.183, agrees) | 81.988 (x-check 81.957, agrees) | 78.637 (x-check 78.584, agrees) | 17.326 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.1961 (x-check 7.1934, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.388 (x-check 62.386, agrees) | 35.421 (x-check 35.365, agrees) | 71.419 (x-check 71.427, agrees) | 81.984 (x-check 81.988, agrees) | 0.55473 (x-check 0.55507, agrees) | 82.752 (x-check 82.564, agrees) |
| mos_sf-cap_bcs-res_wcs | 62.385 (x-check 62.385, agrees) | 32.617 (x-check 32.558, agrees) | 71.427 (x-check 71.183, agrees) | 81.988 (x-check 81.957, agrees) | 78.637 (x-check 78.584, agrees) | 17.326 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.1961 (x-check 7.1934, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.275 (x-check 62.386, agrees) | 33.2 (x-check 35.365, agrees) | 71.764 (x-check 71.427, agrees) | 82.157 (x-check 81.988, agrees) | 0.56875 (x-check 0.55507, agrees) | 75.758 (x-check 82.564, agrees) |
| mos_sf-cap_bcs-res_bcs | 62.385 (x-check 62.385, agrees) | 32.617 (x-check 32.558, agrees) | 71.427 (x-check 71.183, agrees) | 81.988 (x-check 81.957, agrees) | 78.637 (x-check 78.584, agrees) | 17.326 (x-check 17.669, agrees) | 0.55507 (x-check 0.55665, agrees) | 7.1961 (x-check 7.1934, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.564 (x-check 82.565, agrees) | 62.489 (x-check 62.386, agrees) | 38.133 (x-check 35.365, agrees) | 70.992 (x-check 71.427, agrees) | 81.801 (x-check 81.988, agrees) | 0.53372 (x-check 0.55507, agrees) | 91.265 (x-check 82.564, agrees) |
| mos_fs-cap_typ-res_typ | 63.203 (x-check 63.207, agrees) | 32.885 (x-check 32.817, agrees) | 70.982 (x-check 70.719, agrees) | 81.781 (x-check 81.758, agrees) | 78.227 (x-check 77.998, agrees) | 16.951 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.2335 (x-check 8.2281, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.212 (x-check 63.207, agrees) | 36.126 (x-check 35.897, agrees) | 70.944 (x-check 70.982, agrees) | 81.767 (x-check 81.781, agrees) | 0.55102 (x-check 0.55224, agrees) | 83.433 (x-check 82.745, agrees) |
| mos_fs-cap_typ-res_wcs | 63.203 (x-check 63.207, agrees) | 32.885 (x-check 32.817, agrees) | 70.982 (x-check 70.719, agrees) | 81.781 (x-check 81.758, agrees) | 78.227 (x-check 77.998, agrees) | 16.951 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.2335 (x-check 8.2281, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.147 (x-check 63.207, agrees) | 33.851 (x-check 35.897, agrees) | 71.299 (x-check 70.982, agrees) | 81.93 (x-check 81.781, agrees) | 0.56453 (x-check 0.55224, agrees) | 76.37 (x-check 82.745, agrees) |
| mos_fs-cap_typ-res_bcs | 63.203 (x-check 63.207, agrees) | 32.885 (x-check 32.817, agrees) | 70.982 (x-check 70.719, agrees) | 81.781 (x-check 81.758, agrees) | 78.227 (x-check 77.998, agrees) | 16.951 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.2335 (x-check 8.2281, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.263 (x-check 63.207, agrees) | 38.833 (x-check 35.897, agrees) | 70.536 (x-check 70.982, agrees) | 81.578 (x-check 81.781, agrees) | 0.5283 (x-check 0.55224, agrees) | 92.035 (x-check 82.745, agrees) |
| mos_fs-cap_wcs-res_typ | 63.203 (x-check 63.207, agrees) | 32.363 (x-check 32.315, agrees) | 71.158 (x-check 70.902, agrees) | 81.856 (x-check 81.828, agrees) | 79.934 (x-check 79.265, agrees) | 16.779 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 7.6104 (x-check 7.6059, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.212 (x-check 63.207, agrees) | 35.786 (x-check 35.557, agrees) | 71.119 (x-check 71.158, agrees) | 81.842 (x-check 81.856, agrees) | 0.55102 (x-check 0.55224, agrees) | 83.433 (x-check 82.745, agrees) |
| mos_fs-cap_wcs-res_wcs | 63.203 (x-check 63.207, agrees) | 32.363 (x-check 32.315, agrees) | 71.158 (x-check 70.902, agrees) | 81.856 (x-check 81.828, agrees) | 79.934 (x-check 79.265, agrees) | 16.779 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 7.6104 (x-check 7.6059, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.147 (x-check 63.207, agrees) | 33.546 (x-check 35.557, agrees) | 71.464 (x-check 71.158, agrees) | 82.008 (x-check 81.856, agrees) | 0.56453 (x-check 0.55224, agrees) | 76.37 (x-check 82.745, agrees) |
| mos_fs-cap_wcs-res_bcs | 63.203 (x-check 63.207, agrees) | 32.363 (x-check 32.315, agrees) | 71.158 (x-check 70.902, agrees) | 81.856 (x-check 81.828, agrees) | 79.934 (x-check 79.265, agrees) | 16.779 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 7.6104 (x-check 7.6059, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.263 (x-check 63.207, agrees) | 38.491 (x-check 35.557, agrees) | 70.704 (x-check 71.158, agrees) | 81.657 (x-check 81.856, agrees) | 0.5283 (x-check 0.55224, agrees) | 92.035 (x-check 82.745, agrees) |
| mos_fs-cap_bcs-res_typ | 63.203 (x-check 63.207, agrees) | 33.42 (x-check 33.339, agrees) | 70.805 (x-check 70.535, agrees) | 81.705 (x-check 81.687, agrees) | 76.526 (x-check 76.62, agrees) | 17.241 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.9854 (x-check 8.9782, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.212 (x-check 63.207, agrees) | 36.47 (x-check 36.241, agrees) | 70.767 (x-check 70.805, agrees) | 81.692 (x-check 81.705, agrees) | 0.55102 (x-check 0.55224, agrees) | 83.433 (x-check 82.745, agrees) |
| mos_fs-cap_bcs-res_wcs | 63.203 (x-check 63.207, agrees) | 33.42 (x-check 33.339, agrees) | 70.805 (x-check 70.535, agrees) | 81.705 (x-check 81.687, agrees) | 76.526 (x-check 76.62, agrees) | 17.241 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.9854 (x-check 8.9782, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.147 (x-check 63.207, agrees) | 34.159 (x-check 36.241, agrees) | 71.133 (x-check 70.805, agrees) | 81.851 (x-check 81.705, agrees) | 0.56453 (x-check 0.55224, agrees) | 76.37 (x-check 82.745, agrees) |
| mos_fs-cap_bcs-res_bcs | 63.203 (x-check 63.207, agrees) | 33.42 (x-check 33.339, agrees) | 70.805 (x-check 70.535, agrees) | 81.705 (x-check 81.687, agrees) | 76.526 (x-check 76.62, agrees) | 17.241 (x-check 17.669, agrees) | 0.55224 (x-check 0.55302, agrees) | 8.9854 (x-check 8.9782, agrees) | 4.0475 (x-check 4.0475, agrees) | 82.745 (x-check 82.746, agrees) | 63.263 (x-check 63.207, agrees) | 39.178 (x-check 36.241, agrees) | 70.367 (x-check 70.805, agrees) | 81.497 (x-check 81.705, agrees) | 0.5283 (x-check 0.55224, agrees) | 92.035 (x-check 82.745, agrees) |
| worst | low 62.385 at mos_sf-cap_typ-res_typ | low 31.564 at mos_sf-cap_wcs-res_typ | low 70.805 at mos_fs-cap_bcs-res_typ | low 81.705 at mos_fs-cap_bcs-res_typ | high 82.661 at mos_ss-cap_wcs-res_typ | low 16.779 at mos_fs-cap_wcs-res_typ | low 0.55187 at mos_ff-cap_typ-res_typ | high 9.0129 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 85.296 at mos_ff-cap_typ-res_typ | low 62.275 at mos_sf-cap_typ-res_wcs | low 32.095 at mos_ss-cap_wcs-res_wcs | low 70.367 at mos_fs-cap_bcs-res_bcs | low 81.497 at mos_fs-cap_bcs-res_bcs | low 0.52713 at mos_ff-cap_typ-res_bcs | high 95.159 at mos_ff-cap_typ-res_bcs |

## Values per corner: extracted

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua | dc_gain_db_iref | ugf_mhz_iref | phase_margin_deg_iref | pm_beta_deg_iref | swing_vpk_diff_iref | supply_current_ua_iref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | >= 0.5 V | <= 120 uA |
| mos_tt-cap_typ-res_typ | 63.839 (x-check 63.84, agrees) | 27.321 (x-check 27.25, agrees) | 65.74 (x-check 65.7, agrees) | 79.147 (x-check 79.052, agrees) | 92.547 (x-check 92.981, agrees) | 13.836 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 8.5995 (x-check 8.6347, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.844 (x-check 63.84, agrees) | 31.45 (x-check 31.348, agrees) | 65.718 (x-check 65.74, agrees) | 79.136 (x-check 79.147, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_tt-cap_typ-res_wcs | 63.839 (x-check 63.84, agrees) | 27.321 (x-check 27.25, agrees) | 65.74 (x-check 65.7, agrees) | 79.147 (x-check 79.052, agrees) | 92.547 (x-check 92.981, agrees) | 13.836 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 8.5995 (x-check 8.6347, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.73 (x-check 63.84, agrees) | 29.498 (x-check 31.348, agrees) | 66.161 (x-check 65.74, agrees) | 79.361 (x-check 79.147, agrees) | 0.56435 (x-check 0.55145, agrees) | 75.119 (x-check 81.615, agrees) |
| mos_tt-cap_typ-res_bcs | 63.839 (x-check 63.84, agrees) | 27.321 (x-check 27.25, agrees) | 65.74 (x-check 65.7, agrees) | 79.147 (x-check 79.052, agrees) | 92.547 (x-check 92.981, agrees) | 13.836 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 8.5995 (x-check 8.6347, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.95 (x-check 63.84, agrees) | 33.812 (x-check 31.348, agrees) | 65.185 (x-check 65.74, agrees) | 78.875 (x-check 79.147, agrees) | 0.52762 (x-check 0.55145, agrees) | 90.35 (x-check 81.615, agrees) |
| mos_tt-cap_wcs-res_typ | 63.839 (x-check 63.84, agrees) | 26.997 (x-check 26.922, agrees) | 65.912 (x-check 65.863, agrees) | 79.234 (x-check 79.142, agrees) | 94.389 (x-check 94.307, agrees) | 13.716 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 7.9974 (x-check 8.0326, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.615, agrees) | 63.844 (x-check 63.84, agrees) | 31.215 (x-check 31.113, agrees) | 65.89 (x-check 65.912, agrees) | 79.223 (x-check 79.234, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_tt-cap_wcs-res_wcs | 63.839 (x-check 63.84, agrees) | 26.997 (x-check 26.922, agrees) | 65.912 (x-check 65.863, agrees) | 79.234 (x-check 79.142, agrees) | 94.389 (x-check 94.307, agrees) | 13.716 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 7.9974 (x-check 8.0326, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.615, agrees) | 63.73 (x-check 63.84, agrees) | 29.265 (x-check 31.113, agrees) | 66.338 (x-check 65.912, agrees) | 79.451 (x-check 79.234, agrees) | 0.56435 (x-check 0.55145, agrees) | 75.119 (x-check 81.615, agrees) |
| mos_tt-cap_wcs-res_bcs | 63.839 (x-check 63.84, agrees) | 26.997 (x-check 26.922, agrees) | 65.912 (x-check 65.863, agrees) | 79.234 (x-check 79.142, agrees) | 94.389 (x-check 94.307, agrees) | 13.716 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 7.9974 (x-check 8.0326, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.615, agrees) | 63.95 (x-check 63.84, agrees) | 33.551 (x-check 31.113, agrees) | 65.365 (x-check 65.912, agrees) | 78.966 (x-check 79.234, agrees) | 0.52762 (x-check 0.55145, agrees) | 90.35 (x-check 81.615, agrees) |
| mos_tt-cap_bcs-res_typ | 63.839 (x-check 63.84, agrees) | 27.652 (x-check 27.589, agrees) | 65.567 (x-check 65.537, agrees) | 79.06 (x-check 78.961, agrees) | 90.688 (x-check 91.673, agrees) | 13.965 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.3254 (x-check 9.3605, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.844 (x-check 63.84, agrees) | 31.693 (x-check 31.585, agrees) | 65.541 (x-check 65.567, agrees) | 79.049 (x-check 79.06, agrees) | 0.55076 (x-check 0.55145, agrees) | 81.992 (x-check 81.615, agrees) |
| mos_tt-cap_bcs-res_wcs | 63.839 (x-check 63.84, agrees) | 27.652 (x-check 27.589, agrees) | 65.567 (x-check 65.537, agrees) | 79.06 (x-check 78.961, agrees) | 90.688 (x-check 91.673, agrees) | 13.965 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.3254 (x-check 9.3605, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.73 (x-check 63.84, agrees) | 29.733 (x-check 31.585, agrees) | 65.982 (x-check 65.567, agrees) | 79.27 (x-check 79.06, agrees) | 0.56435 (x-check 0.55145, agrees) | 75.119 (x-check 81.615, agrees) |
| mos_tt-cap_bcs-res_bcs | 63.839 (x-check 63.84, agrees) | 27.652 (x-check 27.589, agrees) | 65.567 (x-check 65.537, agrees) | 79.06 (x-check 78.961, agrees) | 90.688 (x-check 91.673, agrees) | 13.965 (x-check 17.669, agrees) | 0.55145 (x-check 0.55197, agrees) | 9.3254 (x-check 9.3605, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.615 (x-check 81.616, agrees) | 63.95 (x-check 63.84, agrees) | 34.075 (x-check 31.585, agrees) | 65.004 (x-check 65.567, agrees) | 78.782 (x-check 79.06, agrees) | 0.52762 (x-check 0.55145, agrees) | 90.35 (x-check 81.615, agrees) |
| mos_ss-cap_typ-res_typ | 63.895 (x-check 63.895, agrees) | 27.766 (x-check 27.652, agrees) | 65.607 (x-check 65.541, agrees) | 79.069 (x-check 78.981, agrees) | 95.781 (x-check 93.985, agrees) | 14.149 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1028 (x-check 8.1423, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.887 (x-check 63.896, agrees) | 30.527 (x-check 30.668, agrees) | 65.638 (x-check 65.607, agrees) | 79.084 (x-check 79.069, agrees) | 0.55518 (x-check 0.55419, agrees) | 78.601 (x-check 79.103, agrees) |
| mos_ss-cap_typ-res_wcs | 63.895 (x-check 63.895, agrees) | 27.766 (x-check 27.652, agrees) | 65.607 (x-check 65.541, agrees) | 79.069 (x-check 78.981, agrees) | 95.781 (x-check 93.985, agrees) | 14.149 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1028 (x-check 8.1423, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.776 (x-check 63.896, agrees) | 28.585 (x-check 30.668, agrees) | 66.098 (x-check 65.607, agrees) | 79.322 (x-check 79.069, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ss-cap_typ-res_bcs | 63.895 (x-check 63.895, agrees) | 27.766 (x-check 27.652, agrees) | 65.607 (x-check 65.541, agrees) | 79.069 (x-check 78.981, agrees) | 95.781 (x-check 93.985, agrees) | 14.149 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.1028 (x-check 8.1423, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.988 (x-check 63.896, agrees) | 32.781 (x-check 30.668, agrees) | 65.146 (x-check 65.607, agrees) | 78.845 (x-check 79.069, agrees) | 0.53398 (x-check 0.55419, agrees) | 86.639 (x-check 79.103, agrees) |
| mos_ss-cap_wcs-res_typ | 63.895 (x-check 63.895, agrees) | 27.531 (x-check 27.407, agrees) | 65.782 (x-check 65.707, agrees) | 79.158 (x-check 79.073, agrees) | 97.977 (x-check 95.228, agrees) | 14.043 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 7.5613 (x-check 7.6007, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.887 (x-check 63.896, agrees) | 30.294 (x-check 30.435, agrees) | 65.813 (x-check 65.782, agrees) | 79.174 (x-check 79.158, agrees) | 0.55518 (x-check 0.55419, agrees) | 78.601 (x-check 79.103, agrees) |
| mos_ss-cap_wcs-res_wcs | 63.895 (x-check 63.895, agrees) | 27.531 (x-check 27.407, agrees) | 65.782 (x-check 65.707, agrees) | 79.158 (x-check 79.073, agrees) | 97.977 (x-check 95.228, agrees) | 14.043 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 7.5613 (x-check 7.6007, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.776 (x-check 63.896, agrees) | 28.354 (x-check 30.435, agrees) | 66.279 (x-check 65.782, agrees) | 79.406 (x-check 79.158, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ss-cap_wcs-res_bcs | 63.895 (x-check 63.895, agrees) | 27.531 (x-check 27.407, agrees) | 65.782 (x-check 65.707, agrees) | 79.158 (x-check 79.073, agrees) | 97.977 (x-check 95.228, agrees) | 14.043 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 7.5613 (x-check 7.6007, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.988 (x-check 63.896, agrees) | 32.522 (x-check 30.435, agrees) | 65.329 (x-check 65.782, agrees) | 78.939 (x-check 79.158, agrees) | 0.53398 (x-check 0.55419, agrees) | 86.639 (x-check 79.103, agrees) |
| mos_ss-cap_bcs-res_typ | 63.895 (x-check 63.895, agrees) | 28.008 (x-check 27.907, agrees) | 65.431 (x-check 65.374, agrees) | 78.979 (x-check 78.887, agrees) | 93.57 (x-check 92.748, agrees) | 14.257 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.7532 (x-check 8.7925, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.887 (x-check 63.896, agrees) | 30.762 (x-check 30.903, agrees) | 65.461 (x-check 65.431, agrees) | 78.995 (x-check 78.979, agrees) | 0.55518 (x-check 0.55419, agrees) | 78.601 (x-check 79.103, agrees) |
| mos_ss-cap_bcs-res_wcs | 63.895 (x-check 63.895, agrees) | 28.008 (x-check 27.907, agrees) | 65.431 (x-check 65.374, agrees) | 78.979 (x-check 78.887, agrees) | 93.57 (x-check 92.748, agrees) | 14.257 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.7532 (x-check 8.7925, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.776 (x-check 63.896, agrees) | 28.819 (x-check 30.903, agrees) | 65.915 (x-check 65.431, agrees) | 79.228 (x-check 78.979, agrees) | 0.56942 (x-check 0.55419, agrees) | 71.983 (x-check 79.103, agrees) |
| mos_ss-cap_bcs-res_bcs | 63.895 (x-check 63.895, agrees) | 28.008 (x-check 27.907, agrees) | 65.431 (x-check 65.374, agrees) | 78.979 (x-check 78.887, agrees) | 93.57 (x-check 92.748, agrees) | 14.257 (x-check 17.669, agrees) | 0.55419 (x-check 0.5555, agrees) | 8.7532 (x-check 8.7925, agrees) | 4.0475 (x-check 4.0475, agrees) | 79.103 (x-check 79.104, agrees) | 63.988 (x-check 63.896, agrees) | 33.043 (x-check 30.903, agrees) | 64.961 (x-check 65.431, agrees) | 78.749 (x-check 78.979, agrees) | 0.53398 (x-check 0.55419, agrees) | 86.639 (x-check 79.103, agrees) |
| mos_ff-cap_typ-res_typ | 63.778 (x-check 63.78, agrees) | 27.76 (x-check 27.702, agrees) | 65.846 (x-check 65.846, agrees) | 79.225 (x-check 79.125, agrees) | 91.535 (x-check 90.988, agrees) | 14 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.3521 (x-check 9.3806, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.792 (x-check 63.78, agrees) | 32.381 (x-check 32.141, agrees) | 65.789 (x-check 65.846, agrees) | 79.195 (x-check 79.225, agrees) | 0.5473 (x-check 0.54986, agrees) | 84.991 (x-check 84.173, agrees) |
| mos_ff-cap_typ-res_wcs | 63.778 (x-check 63.78, agrees) | 27.76 (x-check 27.702, agrees) | 65.846 (x-check 65.846, agrees) | 79.225 (x-check 79.125, agrees) | 91.535 (x-check 90.988, agrees) | 14 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.3521 (x-check 9.3806, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.668 (x-check 63.78, agrees) | 30.338 (x-check 32.141, agrees) | 66.26 (x-check 65.846, agrees) | 79.42 (x-check 79.225, agrees) | 0.56165 (x-check 0.54986, agrees) | 77.91 (x-check 84.173, agrees) |
| mos_ff-cap_typ-res_bcs | 63.778 (x-check 63.78, agrees) | 27.76 (x-check 27.702, agrees) | 65.846 (x-check 65.846, agrees) | 79.225 (x-check 79.125, agrees) | 91.535 (x-check 90.988, agrees) | 14 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 9.3521 (x-check 9.3806, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.906 (x-check 63.78, agrees) | 34.78 (x-check 32.141, agrees) | 65.262 (x-check 65.846, agrees) | 78.926 (x-check 79.225, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| mos_ff-cap_wcs-res_typ | 63.778 (x-check 63.78, agrees) | 27.411 (x-check 27.344, agrees) | 66.029 (x-check 66.025, agrees) | 79.311 (x-check 79.213, agrees) | 93.226 (x-check 92.275, agrees) | 13.823 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 8.6582 (x-check 8.6874, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.792 (x-check 63.78, agrees) | 32.12 (x-check 31.88, agrees) | 65.971 (x-check 66.029, agrees) | 79.289 (x-check 79.311, agrees) | 0.5473 (x-check 0.54986, agrees) | 84.991 (x-check 84.173, agrees) |
| mos_ff-cap_wcs-res_wcs | 63.778 (x-check 63.78, agrees) | 27.411 (x-check 27.344, agrees) | 66.029 (x-check 66.025, agrees) | 79.311 (x-check 79.213, agrees) | 93.226 (x-check 92.275, agrees) | 13.823 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 8.6582 (x-check 8.6874, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.668 (x-check 63.78, agrees) | 30.103 (x-check 31.88, agrees) | 66.434 (x-check 66.029, agrees) | 79.508 (x-check 79.311, agrees) | 0.56165 (x-check 0.54986, agrees) | 77.91 (x-check 84.173, agrees) |
| mos_ff-cap_wcs-res_bcs | 63.778 (x-check 63.78, agrees) | 27.411 (x-check 27.344, agrees) | 66.029 (x-check 66.025, agrees) | 79.311 (x-check 79.213, agrees) | 93.226 (x-check 92.275, agrees) | 13.823 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 8.6582 (x-check 8.6874, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.906 (x-check 63.78, agrees) | 34.518 (x-check 31.88, agrees) | 65.438 (x-check 66.029, agrees) | 79.015 (x-check 79.311, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| mos_ff-cap_bcs-res_typ | 63.778 (x-check 63.78, agrees) | 28.114 (x-check 28.071, agrees) | 65.662 (x-check 65.642, agrees) | 79.131 (x-check 79.037, agrees) | 89.829 (x-check 89.717, agrees) | 13.774 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.191 (x-check 10.219, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.792 (x-check 63.78, agrees) | 32.644 (x-check 32.403, agrees) | 65.605 (x-check 65.662, agrees) | 79.101 (x-check 79.131, agrees) | 0.5473 (x-check 0.54986, agrees) | 84.991 (x-check 84.173, agrees) |
| mos_ff-cap_bcs-res_wcs | 63.778 (x-check 63.78, agrees) | 28.114 (x-check 28.071, agrees) | 65.662 (x-check 65.642, agrees) | 79.131 (x-check 79.037, agrees) | 89.829 (x-check 89.717, agrees) | 13.774 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.191 (x-check 10.219, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.668 (x-check 63.78, agrees) | 30.574 (x-check 32.403, agrees) | 66.085 (x-check 65.662, agrees) | 79.332 (x-check 79.131, agrees) | 0.56165 (x-check 0.54986, agrees) | 77.91 (x-check 84.173, agrees) |
| mos_ff-cap_bcs-res_bcs | 63.778 (x-check 63.78, agrees) | 28.114 (x-check 28.071, agrees) | 65.662 (x-check 65.642, agrees) | 79.131 (x-check 79.037, agrees) | 89.829 (x-check 89.717, agrees) | 13.774 (x-check 17.669, agrees) | 0.54986 (x-check 0.54988, agrees) | 10.191 (x-check 10.219, agrees) | 4.0475 (x-check 4.0475, agrees) | 84.173 (x-check 84.174, agrees) | 63.906 (x-check 63.78, agrees) | 35.045 (x-check 32.403, agrees) | 65.085 (x-check 65.662, agrees) | 78.836 (x-check 79.131, agrees) | 0.52448 (x-check 0.54986, agrees) | 93.597 (x-check 84.173, agrees) |
| mos_sf-cap_typ-res_typ | 63.441 (x-check 63.442, agrees) | 27.018 (x-check 26.945, agrees) | 66.162 (x-check 66.112, agrees) | 79.366 (x-check 79.276, agrees) | 94.356 (x-check 94.085, agrees) | 13.808 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.1268 (x-check 8.1633, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.442 (x-check 63.443, agrees) | 31.056 (x-check 31.055, agrees) | 66.162 (x-check 66.162, agrees) | 79.366 (x-check 79.366, agrees) | 0.55314 (x-check 0.55314, agrees) | 81.531 (x-check 81.524, agrees) |
| mos_sf-cap_typ-res_wcs | 63.441 (x-check 63.442, agrees) | 27.018 (x-check 26.945, agrees) | 66.162 (x-check 66.112, agrees) | 79.366 (x-check 79.276, agrees) | 94.356 (x-check 94.085, agrees) | 13.808 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.1268 (x-check 8.1633, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.302 (x-check 63.443, agrees) | 29.101 (x-check 31.055, agrees) | 66.618 (x-check 66.162, agrees) | 79.599 (x-check 79.366, agrees) | 0.567 (x-check 0.55314, agrees) | 74.704 (x-check 81.524, agrees) |
| mos_sf-cap_typ-res_bcs | 63.441 (x-check 63.442, agrees) | 27.018 (x-check 26.945, agrees) | 66.162 (x-check 66.112, agrees) | 79.366 (x-check 79.276, agrees) | 94.356 (x-check 94.085, agrees) | 13.808 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.1268 (x-check 8.1633, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.573 (x-check 63.443, agrees) | 33.382 (x-check 31.055, agrees) | 65.638 (x-check 66.162, agrees) | 79.112 (x-check 79.366, agrees) | 0.53106 (x-check 0.55314, agrees) | 89.83 (x-check 81.524, agrees) |
| mos_sf-cap_wcs-res_typ | 63.441 (x-check 63.442, agrees) | 26.691 (x-check 26.618, agrees) | 66.333 (x-check 66.274, agrees) | 79.452 (x-check 79.366, agrees) | 96.162 (x-check 95.445, agrees) | 13.687 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 7.5638 (x-check 7.6001, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.442 (x-check 63.443, agrees) | 30.821 (x-check 30.82, agrees) | 66.333 (x-check 66.333, agrees) | 79.452 (x-check 79.452, agrees) | 0.55314 (x-check 0.55314, agrees) | 81.531 (x-check 81.524, agrees) |
| mos_sf-cap_wcs-res_wcs | 63.441 (x-check 63.442, agrees) | 26.691 (x-check 26.618, agrees) | 66.333 (x-check 66.274, agrees) | 79.452 (x-check 79.366, agrees) | 96.162 (x-check 95.445, agrees) | 13.687 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 7.5638 (x-check 7.6001, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.302 (x-check 63.443, agrees) | 28.867 (x-check 30.82, agrees) | 66.795 (x-check 66.333, agrees) | 79.689 (x-check 79.452, agrees) | 0.567 (x-check 0.55314, agrees) | 74.704 (x-check 81.524, agrees) |
| mos_sf-cap_wcs-res_bcs | 63.441 (x-check 63.442, agrees) | 26.691 (x-check 26.618, agrees) | 66.333 (x-check 66.274, agrees) | 79.452 (x-check 79.366, agrees) | 96.162 (x-check 95.445, agrees) | 13.687 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 7.5638 (x-check 7.6001, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.573 (x-check 63.443, agrees) | 33.121 (x-check 30.82, agrees) | 65.818 (x-check 66.333, agrees) | 79.203 (x-check 79.452, agrees) | 0.53106 (x-check 0.55314, agrees) | 89.83 (x-check 81.524, agrees) |
| mos_sf-cap_bcs-res_typ | 63.441 (x-check 63.442, agrees) | 27.352 (x-check 27.283, agrees) | 65.99 (x-check 65.949, agrees) | 79.279 (x-check 79.186, agrees) | 92.539 (x-check 92.742, agrees) | 13.954 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.803 (x-check 8.8394, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.442 (x-check 63.443, agrees) | 31.293 (x-check 31.292, agrees) | 65.99 (x-check 65.99, agrees) | 79.279 (x-check 79.279, agrees) | 0.55314 (x-check 0.55314, agrees) | 81.531 (x-check 81.524, agrees) |
| mos_sf-cap_bcs-res_wcs | 63.441 (x-check 63.442, agrees) | 27.352 (x-check 27.283, agrees) | 65.99 (x-check 65.949, agrees) | 79.279 (x-check 79.186, agrees) | 92.539 (x-check 92.742, agrees) | 13.954 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.803 (x-check 8.8394, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.302 (x-check 63.443, agrees) | 29.336 (x-check 31.292, agrees) | 66.441 (x-check 65.99, agrees) | 79.509 (x-check 79.279, agrees) | 0.567 (x-check 0.55314, agrees) | 74.704 (x-check 81.524, agrees) |
| mos_sf-cap_bcs-res_bcs | 63.441 (x-check 63.442, agrees) | 27.352 (x-check 27.283, agrees) | 65.99 (x-check 65.949, agrees) | 79.279 (x-check 79.186, agrees) | 92.539 (x-check 92.742, agrees) | 13.954 (x-check 17.669, agrees) | 0.55314 (x-check 0.55417, agrees) | 8.803 (x-check 8.8394, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.524 (x-check 81.525, agrees) | 63.573 (x-check 63.443, agrees) | 33.645 (x-check 31.292, agrees) | 65.458 (x-check 65.99, agrees) | 79.02 (x-check 79.279, agrees) | 0.53106 (x-check 0.55314, agrees) | 89.83 (x-check 81.524, agrees) |
| mos_fs-cap_typ-res_typ | 64.234 (x-check 64.234, agrees) | 27.629 (x-check 27.564, agrees) | 65.309 (x-check 65.286, agrees) | 78.925 (x-check 78.824, agrees) | 90.393 (x-check 91.803, agrees) | 13.819 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.1965 (x-check 9.2297, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.239 (x-check 64.234, agrees) | 31.833 (x-check 31.685, agrees) | 65.273 (x-check 65.309, agrees) | 78.912 (x-check 78.925, agrees) | 0.54894 (x-check 0.55025, agrees) | 82.205 (x-check 81.706, agrees) |
| mos_fs-cap_typ-res_wcs | 64.234 (x-check 64.234, agrees) | 27.629 (x-check 27.564, agrees) | 65.309 (x-check 65.286, agrees) | 78.925 (x-check 78.824, agrees) | 90.393 (x-check 91.803, agrees) | 13.819 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.1965 (x-check 9.2297, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.147 (x-check 64.234, agrees) | 29.864 (x-check 31.685, agrees) | 65.714 (x-check 65.309, agrees) | 79.127 (x-check 78.925, agrees) | 0.56277 (x-check 0.55025, agrees) | 75.309 (x-check 81.706, agrees) |
| mos_fs-cap_typ-res_bcs | 64.234 (x-check 64.234, agrees) | 27.629 (x-check 27.564, agrees) | 65.309 (x-check 65.286, agrees) | 78.925 (x-check 78.824, agrees) | 90.393 (x-check 91.803, agrees) | 13.819 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.1965 (x-check 9.2297, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.322 (x-check 64.234, agrees) | 34.21 (x-check 31.685, agrees) | 64.745 (x-check 65.309, agrees) | 78.643 (x-check 78.925, agrees) | 0.52564 (x-check 0.55025, agrees) | 90.591 (x-check 81.706, agrees) |
| mos_fs-cap_wcs-res_typ | 64.234 (x-check 64.234, agrees) | 27.305 (x-check 27.233, agrees) | 65.485 (x-check 65.45, agrees) | 79.012 (x-check 78.915, agrees) | 92.274 (x-check 93.095, agrees) | 13.699 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 8.5427 (x-check 8.5761, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.239 (x-check 64.234, agrees) | 31.579 (x-check 31.445, agrees) | 65.458 (x-check 65.485, agrees) | 78.999 (x-check 79.012, agrees) | 0.54894 (x-check 0.55025, agrees) | 82.205 (x-check 81.706, agrees) |
| mos_fs-cap_wcs-res_wcs | 64.234 (x-check 64.234, agrees) | 27.305 (x-check 27.233, agrees) | 65.485 (x-check 65.45, agrees) | 79.012 (x-check 78.915, agrees) | 92.274 (x-check 93.095, agrees) | 13.699 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 8.5427 (x-check 8.5761, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.147 (x-check 64.234, agrees) | 29.631 (x-check 31.445, agrees) | 65.892 (x-check 65.485, agrees) | 79.218 (x-check 79.012, agrees) | 0.56277 (x-check 0.55025, agrees) | 75.309 (x-check 81.706, agrees) |
| mos_fs-cap_wcs-res_bcs | 64.234 (x-check 64.234, agrees) | 27.305 (x-check 27.233, agrees) | 65.485 (x-check 65.45, agrees) | 79.012 (x-check 78.915, agrees) | 92.274 (x-check 93.095, agrees) | 13.699 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 8.5427 (x-check 8.5761, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.322 (x-check 64.234, agrees) | 33.95 (x-check 31.445, agrees) | 64.925 (x-check 65.485, agrees) | 78.736 (x-check 79.012, agrees) | 0.52564 (x-check 0.55025, agrees) | 90.591 (x-check 81.706, agrees) |
| mos_fs-cap_bcs-res_typ | 64.234 (x-check 64.234, agrees) | 27.959 (x-check 27.907, agrees) | 65.121 (x-check 65.121, agrees) | 78.837 (x-check 78.733, agrees) | 88.487 (x-check 90.527, agrees) | 13.948 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.9841 (x-check 10.017, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.239 (x-check 64.234, agrees) | 32.094 (x-check 31.945, agrees) | 65.085 (x-check 65.121, agrees) | 78.82 (x-check 78.837, agrees) | 0.54894 (x-check 0.55025, agrees) | 82.205 (x-check 81.706, agrees) |
| mos_fs-cap_bcs-res_wcs | 64.234 (x-check 64.234, agrees) | 27.959 (x-check 27.907, agrees) | 65.121 (x-check 65.121, agrees) | 78.837 (x-check 78.733, agrees) | 88.487 (x-check 90.527, agrees) | 13.948 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.9841 (x-check 10.017, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.147 (x-check 64.234, agrees) | 30.099 (x-check 31.945, agrees) | 65.535 (x-check 65.121, agrees) | 79.036 (x-check 78.837, agrees) | 0.56277 (x-check 0.55025, agrees) | 75.309 (x-check 81.706, agrees) |
| mos_fs-cap_bcs-res_bcs | 64.234 (x-check 64.234, agrees) | 27.959 (x-check 27.907, agrees) | 65.121 (x-check 65.121, agrees) | 78.837 (x-check 78.733, agrees) | 88.487 (x-check 90.527, agrees) | 13.948 (x-check 17.669, agrees) | 0.55025 (x-check 0.5504, agrees) | 9.9841 (x-check 10.017, agrees) | 4.0475 (x-check 4.0475, agrees) | 81.706 (x-check 81.707, agrees) | 64.322 (x-check 64.234, agrees) | 34.473 (x-check 31.945, agrees) | 64.563 (x-check 65.121, agrees) | 78.55 (x-check 78.837, agrees) | 0.52564 (x-check 0.55025, agrees) | 90.591 (x-check 81.706, agrees) |
| worst | low 63.441 at mos_sf-cap_typ-res_typ | low 26.691 at mos_sf-cap_wcs-res_typ | low 65.121 at mos_fs-cap_bcs-res_typ | low 78.837 at mos_fs-cap_bcs-res_typ | high 97.977 at mos_ss-cap_wcs-res_typ | low 13.687 at mos_sf-cap_wcs-res_typ | low 0.54986 at mos_ff-cap_typ-res_typ | high 10.191 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 84.173 at mos_ff-cap_typ-res_typ | low 63.302 at mos_sf-cap_typ-res_wcs | low 28.354 at mos_ss-cap_wcs-res_wcs | low 64.563 at mos_fs-cap_bcs-res_bcs | low 78.55 at mos_fs-cap_bcs-res_bcs | low 0.52448 at mos_ff-cap_typ-res_bcs | high 93.597 at mos_ff-cap_typ-res_bcs |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |

## Layout

![ota layout](ota_layout.png)

