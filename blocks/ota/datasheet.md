# ota: datasheet

Written by `python3 -m oxstep datasheet --block ota --form full` from `blocks/ota/datasheet.yaml` (limits, benches, derivations) and the results under `build/ota/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block ota --form full` |
| corner set | full (45 corners) |
| git commit | fe3bfef0b3ba4b33a7eb4383d73bffcf2e532251 |
| date | 2026-12-17 21:28 UTC |
| figure check | PASS |
| results, schematic | `python3 -m oxstep sim --block ota --form full --jobs 6`, form full, commit fe3bfef0b3ba4b33a7eb4383d73bffcf2e532251, date 2026-12-17 21:15 UTC, netlist build/ota/ota.spice, benches ac, cmfb, dc, loop1, loopb, step, supply |
| results, extracted | `python3 -m oxstep pexsim --block ota --form full --jobs 6`, form full, commit fe3bfef0b3ba4b33a7eb4383d73bffcf2e532251, date 2026-12-17 21:19 UTC, netlist build/ota/pex/ota_pex.spice, benches ac, cmfb, dc, loop1, loopb, step, supply |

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
| phases | phi1 high at t = 0; static benches hold phi1 high, phi2 low |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | worst, schematic | worst, extracted | verdict |
|---|---|---|---|---|---|---|---|
| dc_gain_db | open-loop differential DC gain at balance | >= 61.6 dB | ac (\|A\| at 1 Hz) | dc: slope of the open-loop DC transfer at vod = 0 | low 62.597 at mos_sf-cap_typ-res_typ | low 63.934 at mos_sf-cap_typ-res_typ | pass |
| ugf_mhz | unity-gain frequency with the worst integrator's load C_L + C_f(1-beta) | >= 17.2 MHz | ac | loop1: two closed-loop poles of a 10 mV step in (near) unity capacitive feedback (Prony); two-pole loop wp2 = -(s1+s2), wu = s1 s2/wp2; UGF = its crossover | low 34.189 at mos_ss-cap_wcs-res_typ | low 30.242 at mos_ss-cap_wcs-res_typ | pass |
| phase_margin_deg | phase margin at the UGF (unity feedback, the worst case of any beta) | >= 60 deg | ac | loop1: the same two-pole loop's phase margin (a two-pole model: it lumps the higher poles into one) | low 70.755 at mos_fs-cap_bcs-res_typ | low 65.061 at mos_fs-cap_bcs-res_typ | pass |
| pm_beta_deg | phase margin of the loop gain beta*A of the worst integrator | >= 60 deg | ac (phase at \|A\| = 1/beta) | loopb: two-pole loop from the poles of a small step at beta | low 81.677 at mos_fs-cap_bcs-res_typ | low 78.799 at mos_fs-cap_bcs-res_typ | pass |
| settling_ns | settling of the 0.4 V differential output step to 0.1 %, worst of up and down, in the worst integrator with the CMFB clocked | <= 302.5 ns | step | ac: ln(1000)/(2 pi f_beta), f_beta where \|A\| = 1/beta (linear settling only) | high 87.812 at mos_ss-cap_wcs-res_typ | high 113.5 at mos_ss-cap_wcs-res_typ | pass |
| slew_v_per_us | differential slew rate of the large step, worst of up and down | >= 6.7 V/us | step | design currents over load: (I_in + min(I_in, I_br))/C_Leff | low 17.464 at mos_fs-cap_wcs-res_typ | low 14.245 at mos_fs-cap_wcs-res_typ | pass |
| swing_vpk_diff | linear swing: the smaller output level (peak differential), positive or negative, at which the incremental open-loop gain is 6 dB below its value at balance | >= 0.5 V | ac (gain at output levels) | dc: incremental gain from the DC transfer sweep | low 0.51633 at mos_ff-cap_typ-res_typ | low 0.51378 at mos_ff-cap_typ-res_typ | pass |
| cm_error_mv | largest \|output common mode - vcm\| over the last clock period after 20 periods of the clocked CMFB | <= 20 mV | cmfb | supply: the same measure after 12 periods started from balance | high 7.3949 at mos_ff-cap_bcs-res_typ | high 6.2874 at mos_ff-cap_bcs-res_typ | pass |
| cmfb_settle_us | time until the output common mode, sampled at the end of each phase 1, stays within 1 mV of its final value, from a 50 mV initial error | <= 10 us | cmfb | computed from the capacitors: each phase 2 leaves C2/(C1+C2) of the error; settled at the sample of period ceil(ln(e0/tol)/ln((C1+C2)/C2)) | high 4.0475 at mos_tt-cap_typ-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | pass |
| supply_current_ua | current from the 1.2 V supply, the bench's ibias source included | <= 120 uA | supply (operating point) | supply: average over 8 clocked periods | high 84.518 at mos_ff-cap_typ-res_typ | high 83.415 at mos_ff-cap_typ-res_typ | pass |

## Benches

| bench | what it runs |
|---|---|
| ac | open-loop AC at the operating point held by the bench's DC loops (differential on the inputs, common mode on pin cmfb, both behind 1e9 H, drives clamped to the rails); outputs loaded with C_L + C_f(1-beta) of the worst integrator; phases static (phi1 high); then op + AC at 1 Hz with the differential loop holding each output level of swing_targets |
| dc | open-loop DC sweep of the differential input (4 uV steps, +-8 mV) with the common mode held on pin cmfb; gain at vod = 0 and incremental gain against output level |
| step | the worst integrator's capacitors around the OTA, CMFB clocked at fclk: 0.4 V differential output step up and down at the start of phase 2; settling to 0.1 % and slew |
| loop1 | phases static; 5 pF feedback capacitors from each output to the opposite input (feedback factor near 1) with a 10 mV step source in series, the open-loop AC load; two closed-loop poles of the step (Prony fit) give the loop's UGF and phase margin |
| loopb | as loop1 with the worst integrator's C_f, C_in (to vcm), C_p and C_L: the loop at beta; its two poles give the phase margin at beta |
| cmfb | the worst integrator's capacitors around the OTA (inputs at vcm through C_in), CMFB clocked at fclk for 20 periods from an operating point whose output common mode is 50 mV above vcm; output common mode against vcm |
| supply | the same integrator; supply current at the operating point (phi1 high) and averaged over 8 periods of a clocked transient; output common mode over the last period |

## Derivation of the limits

### dc_gain_db

A finite gain A moves each integrator's pole to 1 - (1-beta)/(beta A); the biquad's damping term omega0 T/Q (omega0 T = 2 pi/16) grows by the sum, so dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A = 24.0/A, and the amplitude at f0 moves with Q. Giving the finite gain 0.67 of R2's 3 %: A >= 1201 = 61.59 dB, rounded up to 61.6 dB (the brief's floor is 60 dB).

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

The brief's 20 mV keeps both outputs of the 0.5 V peak differential swing inside the range where the gain holds. CMFB capacitors: a clock edge of 1.2 V coupled through C_cc onto the CMFB node moves the output common mode by C_cc VDD/(2 C2). The layout keeps C_cc (net, per clock edge) within 0.5 fF (clock tracks shielded by a supply track); giving that 20 % of the budget: 2 C2 >= 0.5 fF * 1.2 V / 4 mV, C2 >= 75.0 fF: square side 7.1 um (75.6 fF at 1.5 fF/um2, 4.0 mV at the coupling limit); C1 = C2. kT/C of 2 C2: 166 uV rms. The rest of the budget is for the switches' own charge injection and the CMFB's static error.

### cmfb_settle_us

The biquad's tone settles with its envelope time constant Q/(pi f0) = 16 us; the CMFB must recover from a start-up error well inside it: 10 us.

### supply_current_ua

The brief's 120 uA per OTA: two OTAs plus B1 and the switch drivers stay inside R5's 400 uA. Design: ibias 10 uA, tail 20 uA, fold sources 2 x 15 uA, bias and replica branches.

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
| mos_tt-cap_typ-res_typ | 63.054 (x-check 63.053) | 35.25 (x-check 35.072) | 71.25 (x-check 75.884) | 81.901 (x-check 84.469) | 80.014 (x-check 72.174) | 17.733 (x-check 17.669) | 0.51857 (x-check 0.52186) | 5.8008 (x-check 4.0647) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_typ-res_wcs | 63.054 (x-check 63.053) | 35.25 (x-check 35.072) | 71.25 (x-check 75.884) | 81.901 (x-check 84.469) | 80.014 (x-check 72.174) | 17.733 (x-check 17.669) | 0.51857 (x-check 0.52186) | 5.8008 (x-check 4.0647) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_typ-res_bcs | 63.054 (x-check 63.053) | 35.25 (x-check 35.072) | 71.25 (x-check 75.884) | 81.901 (x-check 84.469) | 80.014 (x-check 72.174) | 17.733 (x-check 17.669) | 0.51857 (x-check 0.52186) | 5.8008 (x-check 4.0647) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_wcs-res_typ | 63.054 (x-check 63.053) | 34.942 (x-check 34.754) | 71.411 (x-check 76.021) | 81.977 (x-check 84.525) | 81.844 (x-check 72.852) | 17.565 (x-check 17.669) | 0.51857 (x-check 0.52186) | 5.4518 (x-check 3.7143) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_wcs-res_wcs | 63.054 (x-check 63.053) | 34.942 (x-check 34.754) | 71.411 (x-check 76.021) | 81.977 (x-check 84.525) | 81.844 (x-check 72.852) | 17.565 (x-check 17.669) | 0.51857 (x-check 0.52186) | 5.4518 (x-check 3.7143) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_wcs-res_bcs | 63.054 (x-check 63.053) | 34.942 (x-check 34.754) | 71.411 (x-check 76.021) | 81.977 (x-check 84.525) | 81.844 (x-check 72.852) | 17.565 (x-check 17.669) | 0.51857 (x-check 0.52186) | 5.4518 (x-check 3.7143) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_bcs-res_typ | 63.054 (x-check 63.053) | 35.569 (x-check 35.395) | 71.084 (x-check 75.743) | 81.824 (x-check 84.413) | 78.197 (x-check 71.502) | 17.91 (x-check 17.669) | 0.51857 (x-check 0.52186) | 6.223 (x-check 4.4887) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_bcs-res_wcs | 63.054 (x-check 63.053) | 35.569 (x-check 35.395) | 71.084 (x-check 75.743) | 81.824 (x-check 84.413) | 78.197 (x-check 71.502) | 17.91 (x-check 17.669) | 0.51857 (x-check 0.52186) | 6.223 (x-check 4.4887) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_tt-cap_bcs-res_bcs | 63.054 (x-check 63.053) | 35.569 (x-check 35.395) | 71.084 (x-check 75.743) | 81.824 (x-check 84.413) | 78.197 (x-check 71.502) | 17.91 (x-check 17.669) | 0.51857 (x-check 0.52186) | 6.223 (x-check 4.4887) | 4.0475 (x-check 4.0475) | 81.64 (x-check 81.64) |
| mos_ss-cap_typ-res_typ | 63.309 (x-check 63.308) | 34.496 (x-check 34.384) | 71.222 (x-check 75.741) | 81.885 (x-check 84.392) | 85.1 (x-check 73.768) | 17.632 (x-check 17.669) | 0.52187 (x-check 0.52539) | 5.2273 (x-check 3.3294) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.99) |
| mos_ss-cap_typ-res_wcs | 63.309 (x-check 63.308) | 34.496 (x-check 34.384) | 71.222 (x-check 75.741) | 81.885 (x-check 84.392) | 85.1 (x-check 73.768) | 17.632 (x-check 17.669) | 0.52187 (x-check 0.52539) | 5.2273 (x-check 3.3294) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.99) |
| mos_ss-cap_typ-res_bcs | 63.309 (x-check 63.308) | 34.496 (x-check 34.384) | 71.222 (x-check 75.741) | 81.885 (x-check 84.392) | 85.1 (x-check 73.768) | 17.632 (x-check 17.669) | 0.52187 (x-check 0.52539) | 5.2273 (x-check 3.3294) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.99) |
| mos_ss-cap_wcs-res_typ | 63.309 (x-check 63.308) | 34.189 (x-check 34.072) | 71.385 (x-check 75.879) | 81.963 (x-check 84.449) | 87.812 (x-check 74.476) | 17.473 (x-check 17.669) | 0.52187 (x-check 0.52539) | 4.9387 (x-check 3.0405) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.989) |
| mos_ss-cap_wcs-res_wcs | 63.309 (x-check 63.308) | 34.189 (x-check 34.072) | 71.385 (x-check 75.879) | 81.963 (x-check 84.449) | 87.812 (x-check 74.476) | 17.473 (x-check 17.669) | 0.52187 (x-check 0.52539) | 4.9387 (x-check 3.0405) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.989) |
| mos_ss-cap_wcs-res_bcs | 63.309 (x-check 63.308) | 34.189 (x-check 34.072) | 71.385 (x-check 75.879) | 81.963 (x-check 84.449) | 87.812 (x-check 74.476) | 17.473 (x-check 17.669) | 0.52187 (x-check 0.52539) | 4.9387 (x-check 3.0405) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.989) |
| mos_ss-cap_bcs-res_typ | 63.309 (x-check 63.308) | 34.806 (x-check 34.702) | 71.056 (x-check 75.599) | 81.807 (x-check 84.335) | 82.468 (x-check 73.067) | 17.793 (x-check 17.669) | 0.52187 (x-check 0.52539) | 5.5764 (x-check 3.679) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.99) |
| mos_ss-cap_bcs-res_wcs | 63.309 (x-check 63.308) | 34.806 (x-check 34.702) | 71.056 (x-check 75.599) | 81.807 (x-check 84.335) | 82.468 (x-check 73.067) | 17.793 (x-check 17.669) | 0.52187 (x-check 0.52539) | 5.5764 (x-check 3.679) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.99) |
| mos_ss-cap_bcs-res_bcs | 63.309 (x-check 63.308) | 34.806 (x-check 34.702) | 71.056 (x-check 75.599) | 81.807 (x-check 84.335) | 82.468 (x-check 73.067) | 17.793 (x-check 17.669) | 0.52187 (x-check 0.52539) | 5.5764 (x-check 3.679) | 4.0475 (x-check 4.0475) | 78.989 (x-check 78.99) |
| mos_ff-cap_typ-res_typ | 62.76 (x-check 62.76) | 36.2 (x-check 35.891) | 71.223 (x-check 76.009) | 81.906 (x-check 84.542) | 78.558 (x-check 70.397) | 17.92 (x-check 17.669) | 0.51633 (x-check 0.51943) | 6.8476 (x-check 5.2383) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_typ-res_wcs | 62.76 (x-check 62.76) | 36.2 (x-check 35.891) | 71.223 (x-check 76.009) | 81.906 (x-check 84.542) | 78.558 (x-check 70.397) | 17.92 (x-check 17.669) | 0.51633 (x-check 0.51943) | 6.8476 (x-check 5.2383) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_typ-res_bcs | 62.76 (x-check 62.76) | 36.2 (x-check 35.891) | 71.223 (x-check 76.009) | 81.906 (x-check 84.542) | 78.558 (x-check 70.397) | 17.92 (x-check 17.669) | 0.51633 (x-check 0.51943) | 6.8476 (x-check 5.2383) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_wcs-res_typ | 62.76 (x-check 62.76) | 35.856 (x-check 35.566) | 71.397 (x-check 76.146) | 81.98 (x-check 84.597) | 80.271 (x-check 71.042) | 17.704 (x-check 17.669) | 0.51633 (x-check 0.51943) | 6.396 (x-check 4.7853) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_wcs-res_wcs | 62.76 (x-check 62.76) | 35.856 (x-check 35.566) | 71.397 (x-check 76.146) | 81.98 (x-check 84.597) | 80.271 (x-check 71.042) | 17.704 (x-check 17.669) | 0.51633 (x-check 0.51943) | 6.396 (x-check 4.7853) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_wcs-res_bcs | 62.76 (x-check 62.76) | 35.856 (x-check 35.566) | 71.397 (x-check 76.146) | 81.98 (x-check 84.597) | 80.271 (x-check 71.042) | 17.704 (x-check 17.669) | 0.51633 (x-check 0.51943) | 6.396 (x-check 4.7853) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_bcs-res_typ | 62.76 (x-check 62.76) | 36.546 (x-check 36.222) | 71.048 (x-check 75.87) | 81.832 (x-check 84.486) | 76.851 (x-check 69.758) | 18.152 (x-check 17.669) | 0.51633 (x-check 0.51943) | 7.3949 (x-check 5.7859) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_bcs-res_wcs | 62.76 (x-check 62.76) | 36.546 (x-check 36.222) | 71.048 (x-check 75.87) | 81.832 (x-check 84.486) | 76.851 (x-check 69.758) | 18.152 (x-check 17.669) | 0.51633 (x-check 0.51943) | 7.3949 (x-check 5.7859) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_ff-cap_bcs-res_bcs | 62.76 (x-check 62.76) | 36.546 (x-check 36.222) | 71.048 (x-check 75.87) | 81.832 (x-check 84.486) | 76.851 (x-check 69.758) | 18.152 (x-check 17.669) | 0.51633 (x-check 0.51943) | 7.3949 (x-check 5.7859) | 4.0475 (x-check 4.0475) | 84.518 (x-check 84.519) |
| mos_sf-cap_typ-res_typ | 62.597 (x-check 62.597) | 34.846 (x-check 34.69) | 71.543 (x-check 76.122) | 82.043 (x-check 84.558) | 81.345 (x-check 73.081) | 17.79 (x-check 17.669) | 0.51905 (x-check 0.52235) | 5.2387 (x-check 3.4712) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_typ-res_wcs | 62.597 (x-check 62.597) | 34.846 (x-check 34.69) | 71.543 (x-check 76.122) | 82.043 (x-check 84.558) | 81.345 (x-check 73.081) | 17.79 (x-check 17.669) | 0.51905 (x-check 0.52235) | 5.2387 (x-check 3.4712) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_typ-res_bcs | 62.597 (x-check 62.597) | 34.846 (x-check 34.69) | 71.543 (x-check 76.122) | 82.043 (x-check 84.558) | 81.345 (x-check 73.081) | 17.79 (x-check 17.669) | 0.51905 (x-check 0.52235) | 5.2387 (x-check 3.4712) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_wcs-res_typ | 62.597 (x-check 62.597) | 34.538 (x-check 34.375) | 71.703 (x-check 76.258) | 82.118 (x-check 84.612) | 83.211 (x-check 73.777) | 17.624 (x-check 17.669) | 0.51905 (x-check 0.52235) | 4.9363 (x-check 3.1679) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_wcs-res_wcs | 62.597 (x-check 62.597) | 34.538 (x-check 34.375) | 71.703 (x-check 76.258) | 82.118 (x-check 84.612) | 83.211 (x-check 73.777) | 17.624 (x-check 17.669) | 0.51905 (x-check 0.52235) | 4.9363 (x-check 3.1679) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_wcs-res_bcs | 62.597 (x-check 62.597) | 34.538 (x-check 34.375) | 71.703 (x-check 76.258) | 82.118 (x-check 84.612) | 83.211 (x-check 73.777) | 17.624 (x-check 17.669) | 0.51905 (x-check 0.52235) | 4.9363 (x-check 3.1679) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_bcs-res_typ | 62.597 (x-check 62.597) | 35.156 (x-check 35.011) | 71.382 (x-check 75.984) | 81.966 (x-check 84.502) | 79.499 (x-check 72.393) | 17.963 (x-check 17.669) | 0.51905 (x-check 0.52235) | 5.6045 (x-check 3.8381) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_bcs-res_wcs | 62.597 (x-check 62.597) | 35.156 (x-check 35.011) | 71.382 (x-check 75.984) | 81.966 (x-check 84.502) | 79.499 (x-check 72.393) | 17.963 (x-check 17.669) | 0.51905 (x-check 0.52235) | 5.6045 (x-check 3.8381) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_sf-cap_bcs-res_bcs | 62.597 (x-check 62.597) | 35.156 (x-check 35.011) | 71.382 (x-check 75.984) | 81.966 (x-check 84.502) | 79.499 (x-check 72.393) | 17.963 (x-check 17.669) | 0.51905 (x-check 0.52235) | 5.6045 (x-check 3.8381) | 4.0475 (x-check 4.0475) | 81.479 (x-check 81.48) |
| mos_fs-cap_typ-res_typ | 63.487 (x-check 63.487) | 35.733 (x-check 35.51) | 70.934 (x-check 75.634) | 81.754 (x-check 84.377) | 78.941 (x-check 71.177) | 17.639 (x-check 17.669) | 0.51851 (x-check 0.52185) | 6.5449 (x-check 4.8279) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_typ-res_wcs | 63.487 (x-check 63.487) | 35.733 (x-check 35.51) | 70.934 (x-check 75.634) | 81.754 (x-check 84.377) | 78.941 (x-check 71.177) | 17.639 (x-check 17.669) | 0.51851 (x-check 0.52185) | 6.5449 (x-check 4.8279) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_typ-res_bcs | 63.487 (x-check 63.487) | 35.733 (x-check 35.51) | 70.934 (x-check 75.634) | 81.754 (x-check 84.377) | 78.941 (x-check 71.177) | 17.639 (x-check 17.669) | 0.51851 (x-check 0.52185) | 6.5449 (x-check 4.8279) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_wcs-res_typ | 63.487 (x-check 63.487) | 35.4 (x-check 35.189) | 71.108 (x-check 75.773) | 81.83 (x-check 84.434) | 80.79 (x-check 71.836) | 17.464 (x-check 17.669) | 0.51851 (x-check 0.52185) | 6.1338 (x-check 4.4158) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_wcs-res_wcs | 63.487 (x-check 63.487) | 35.4 (x-check 35.189) | 71.108 (x-check 75.773) | 81.83 (x-check 84.434) | 80.79 (x-check 71.836) | 17.464 (x-check 17.669) | 0.51851 (x-check 0.52185) | 6.1338 (x-check 4.4158) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_wcs-res_bcs | 63.487 (x-check 63.487) | 35.4 (x-check 35.189) | 71.108 (x-check 75.773) | 81.83 (x-check 84.434) | 80.79 (x-check 71.836) | 17.464 (x-check 17.669) | 0.51851 (x-check 0.52185) | 6.1338 (x-check 4.4158) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_bcs-res_typ | 63.487 (x-check 63.487) | 36.078 (x-check 35.837) | 70.755 (x-check 75.491) | 81.677 (x-check 84.319) | 77.102 (x-check 70.524) | 17.823 (x-check 17.669) | 0.51851 (x-check 0.52185) | 7.0419 (x-check 5.3262) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_bcs-res_wcs | 63.487 (x-check 63.487) | 36.078 (x-check 35.837) | 70.755 (x-check 75.491) | 81.677 (x-check 84.319) | 77.102 (x-check 70.524) | 17.823 (x-check 17.669) | 0.51851 (x-check 0.52185) | 7.0419 (x-check 5.3262) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| mos_fs-cap_bcs-res_bcs | 63.487 (x-check 63.487) | 36.078 (x-check 35.837) | 70.755 (x-check 75.491) | 81.677 (x-check 84.319) | 77.102 (x-check 70.524) | 17.823 (x-check 17.669) | 0.51851 (x-check 0.52185) | 7.0419 (x-check 5.3262) | 4.0475 (x-check 4.0475) | 81.836 (x-check 81.836) |
| worst | low 62.597 at mos_sf-cap_typ-res_typ | low 34.189 at mos_ss-cap_wcs-res_typ | low 70.755 at mos_fs-cap_bcs-res_typ | low 81.677 at mos_fs-cap_bcs-res_typ | high 87.812 at mos_ss-cap_wcs-res_typ | low 17.464 at mos_fs-cap_wcs-res_typ | low 0.51633 at mos_ff-cap_typ-res_typ | high 7.3949 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 84.518 at mos_ff-cap_typ-res_typ |

## Values per corner: extracted

| corner | dc_gain_db | ugf_mhz | phase_margin_deg | pm_beta_deg | settling_ns | slew_v_per_us | swing_vpk_diff | cm_error_mv | cmfb_settle_us | supply_current_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 61.6 dB | >= 17.2 MHz | >= 60 deg | >= 60 deg | <= 302.5 ns | >= 6.7 V/us | >= 0.5 V | <= 20 mV | <= 10 us | <= 120 uA |
| mos_tt-cap_typ-res_typ | 64.355 (x-check 64.354) | 31.183 (x-check 29.992) | 65.681 (x-check 70.464) | 79.114 (x-check 82.229) | 95.251 (x-check 79.914) | 14.47 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.588 (x-check 3.3698) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_typ-res_wcs | 64.355 (x-check 64.354) | 31.183 (x-check 29.992) | 65.681 (x-check 70.464) | 79.114 (x-check 82.229) | 95.251 (x-check 79.914) | 14.47 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.588 (x-check 3.3698) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_typ-res_bcs | 64.355 (x-check 64.354) | 31.183 (x-check 29.992) | 65.681 (x-check 70.464) | 79.114 (x-check 82.229) | 95.251 (x-check 79.914) | 14.47 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.588 (x-check 3.3698) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_wcs-res_typ | 64.355 (x-check 64.354) | 30.948 (x-check 29.767) | 65.855 (x-check 70.615) | 79.202 (x-check 82.298) | 97.431 (x-check 80.572) | 14.359 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.3824 (x-check 3.2013) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_wcs-res_wcs | 64.355 (x-check 64.354) | 30.948 (x-check 29.767) | 65.855 (x-check 70.615) | 79.202 (x-check 82.298) | 97.431 (x-check 80.572) | 14.359 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.3824 (x-check 3.2013) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_wcs-res_bcs | 64.355 (x-check 64.354) | 30.948 (x-check 29.767) | 65.855 (x-check 70.615) | 79.202 (x-check 82.298) | 97.431 (x-check 80.572) | 14.359 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.3824 (x-check 3.2013) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_bcs-res_typ | 64.355 (x-check 64.354) | 31.421 (x-check 30.221) | 65.506 (x-check 70.311) | 79.026 (x-check 82.159) | 93.064 (x-check 79.261) | 14.587 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.8316 (x-check 3.5682) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_bcs-res_wcs | 64.355 (x-check 64.354) | 31.421 (x-check 30.221) | 65.506 (x-check 70.311) | 79.026 (x-check 82.159) | 93.064 (x-check 79.261) | 14.587 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.8316 (x-check 3.5682) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_tt-cap_bcs-res_bcs | 64.355 (x-check 64.354) | 31.421 (x-check 30.221) | 65.506 (x-check 70.311) | 79.026 (x-check 82.159) | 93.064 (x-check 79.261) | 14.587 (x-check 17.669) | 0.51603 (x-check 0.51902) | 5.8316 (x-check 3.5682) | 4.0475 (x-check 4.0475) | 80.631 (x-check 80.632) |
| mos_ss-cap_typ-res_typ | 64.536 (x-check 64.536) | 30.476 (x-check 29.351) | 65.553 (x-check 70.215) | 79.037 (x-check 82.09) | 110.14 (x-check 81.699) | 14.569 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.4946 (x-check 3.0873) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_typ-res_wcs | 64.536 (x-check 64.536) | 30.476 (x-check 29.351) | 65.553 (x-check 70.215) | 79.037 (x-check 82.09) | 110.14 (x-check 81.699) | 14.569 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.4946 (x-check 3.0873) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_typ-res_bcs | 64.536 (x-check 64.536) | 30.476 (x-check 29.351) | 65.553 (x-check 70.215) | 79.037 (x-check 82.09) | 110.14 (x-check 81.699) | 14.569 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.4946 (x-check 3.0873) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_wcs-res_typ | 64.536 (x-check 64.536) | 30.242 (x-check 29.131) | 65.73 (x-check 70.368) | 79.127 (x-check 82.16) | 113.5 (x-check 82.386) | 14.451 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.3147 (x-check 2.9477) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_wcs-res_wcs | 64.536 (x-check 64.536) | 30.242 (x-check 29.131) | 65.73 (x-check 70.368) | 79.127 (x-check 82.16) | 113.5 (x-check 82.386) | 14.451 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.3147 (x-check 2.9477) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_wcs-res_bcs | 64.536 (x-check 64.536) | 30.242 (x-check 29.131) | 65.73 (x-check 70.368) | 79.127 (x-check 82.16) | 113.5 (x-check 82.386) | 14.451 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.3147 (x-check 2.9477) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_bcs-res_typ | 64.536 (x-check 64.536) | 30.712 (x-check 29.575) | 65.374 (x-check 70.061) | 78.946 (x-check 82.019) | 106.78 (x-check 81.018) | 14.69 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.7068 (x-check 3.2504) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_bcs-res_wcs | 64.536 (x-check 64.536) | 30.712 (x-check 29.575) | 65.374 (x-check 70.061) | 78.946 (x-check 82.019) | 106.78 (x-check 81.018) | 14.69 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.7068 (x-check 3.2504) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ss-cap_bcs-res_bcs | 64.536 (x-check 64.536) | 30.712 (x-check 29.575) | 65.374 (x-check 70.061) | 78.946 (x-check 82.019) | 106.78 (x-check 81.018) | 14.69 (x-check 17.669) | 0.51934 (x-check 0.52265) | 5.7068 (x-check 3.2504) | 4.0475 (x-check 4.0475) | 78.057 (x-check 78.058) |
| mos_ff-cap_typ-res_typ | 64.151 (x-check 64.151) | 32.042 (x-check 30.75) | 65.78 (x-check 70.707) | 79.189 (x-check 82.368) | 91.906 (x-check 77.931) | 14.389 (x-check 17.669) | 0.51378 (x-check 0.51648) | 5.9792 (x-check 3.9306) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_typ-res_wcs | 64.151 (x-check 64.151) | 32.042 (x-check 30.75) | 65.78 (x-check 70.707) | 79.189 (x-check 82.368) | 91.906 (x-check 77.931) | 14.389 (x-check 17.669) | 0.51378 (x-check 0.51648) | 5.9792 (x-check 3.9306) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_typ-res_bcs | 64.151 (x-check 64.151) | 32.042 (x-check 30.75) | 65.78 (x-check 70.707) | 79.189 (x-check 82.368) | 91.906 (x-check 77.931) | 14.389 (x-check 17.669) | 0.51378 (x-check 0.51648) | 5.9792 (x-check 3.9306) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_wcs-res_typ | 64.151 (x-check 64.151) | 31.78 (x-check 30.519) | 65.965 (x-check 70.857) | 79.274 (x-check 82.436) | 93.735 (x-check 78.557) | 14.273 (x-check 17.669) | 0.51378 (x-check 0.51648) | 5.7203 (x-check 3.7058) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_wcs-res_wcs | 64.151 (x-check 64.151) | 31.78 (x-check 30.519) | 65.965 (x-check 70.857) | 79.274 (x-check 82.436) | 93.735 (x-check 78.557) | 14.273 (x-check 17.669) | 0.51378 (x-check 0.51648) | 5.7203 (x-check 3.7058) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_wcs-res_bcs | 64.151 (x-check 64.151) | 31.78 (x-check 30.519) | 65.965 (x-check 70.857) | 79.274 (x-check 82.436) | 93.735 (x-check 78.557) | 14.273 (x-check 17.669) | 0.51378 (x-check 0.51648) | 5.7203 (x-check 3.7058) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_bcs-res_typ | 64.151 (x-check 64.151) | 32.306 (x-check 30.985) | 65.594 (x-check 70.555) | 79.095 (x-check 82.3) | 90.067 (x-check 77.248) | 14.508 (x-check 17.669) | 0.51378 (x-check 0.51648) | 6.2874 (x-check 4.1971) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_bcs-res_wcs | 64.151 (x-check 64.151) | 32.306 (x-check 30.985) | 65.594 (x-check 70.555) | 79.095 (x-check 82.3) | 90.067 (x-check 77.248) | 14.508 (x-check 17.669) | 0.51378 (x-check 0.51648) | 6.2874 (x-check 4.1971) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_ff-cap_bcs-res_bcs | 64.151 (x-check 64.151) | 32.306 (x-check 30.985) | 65.594 (x-check 70.555) | 79.095 (x-check 82.3) | 90.067 (x-check 77.248) | 14.508 (x-check 17.669) | 0.51378 (x-check 0.51648) | 6.2874 (x-check 4.1971) | 4.0475 (x-check 4.0475) | 83.415 (x-check 83.416) |
| mos_sf-cap_typ-res_typ | 63.934 (x-check 63.934) | 30.869 (x-check 29.713) | 66.11 (x-check 70.851) | 79.337 (x-check 82.391) | 97.592 (x-check 80.858) | 14.53 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.3307 (x-check 3.0824) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_typ-res_wcs | 63.934 (x-check 63.934) | 30.869 (x-check 29.713) | 66.11 (x-check 70.851) | 79.337 (x-check 82.391) | 97.592 (x-check 80.858) | 14.53 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.3307 (x-check 3.0824) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_typ-res_bcs | 63.934 (x-check 63.934) | 30.869 (x-check 29.713) | 66.11 (x-check 70.851) | 79.337 (x-check 82.391) | 97.592 (x-check 80.858) | 14.53 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.3307 (x-check 3.0824) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_wcs-res_typ | 63.934 (x-check 63.934) | 30.633 (x-check 29.489) | 66.283 (x-check 71) | 79.424 (x-check 82.459) | 99.778 (x-check 81.532) | 14.417 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.1423 (x-check 2.9317) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_wcs-res_wcs | 63.934 (x-check 63.934) | 30.633 (x-check 29.489) | 66.283 (x-check 71) | 79.424 (x-check 82.459) | 99.778 (x-check 81.532) | 14.417 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.1423 (x-check 2.9317) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_wcs-res_bcs | 63.934 (x-check 63.934) | 30.633 (x-check 29.489) | 66.283 (x-check 71) | 79.424 (x-check 82.459) | 99.778 (x-check 81.532) | 14.417 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.1423 (x-check 2.9317) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_bcs-res_typ | 63.934 (x-check 63.934) | 31.107 (x-check 29.941) | 65.936 (x-check 70.7) | 79.249 (x-check 82.323) | 95.404 (x-check 80.189) | 14.646 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.5529 (x-check 3.2592) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_bcs-res_wcs | 63.934 (x-check 63.934) | 31.107 (x-check 29.941) | 65.936 (x-check 70.7) | 79.249 (x-check 82.323) | 95.404 (x-check 80.189) | 14.646 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.5529 (x-check 3.2592) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_sf-cap_bcs-res_bcs | 63.934 (x-check 63.934) | 31.107 (x-check 29.941) | 65.936 (x-check 70.7) | 79.249 (x-check 82.323) | 95.404 (x-check 80.189) | 14.646 (x-check 17.669) | 0.51661 (x-check 0.51961) | 5.5529 (x-check 3.2592) | 4.0475 (x-check 4.0475) | 80.473 (x-check 80.474) |
| mos_fs-cap_typ-res_typ | 64.761 (x-check 64.761) | 31.546 (x-check 30.32) | 65.246 (x-check 70.072) | 78.888 (x-check 82.065) | 92.23 (x-check 78.867) | 14.353 (x-check 17.669) | 0.51588 (x-check 0.5189) | 5.9351 (x-check 3.7449) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_typ-res_wcs | 64.761 (x-check 64.761) | 31.546 (x-check 30.32) | 65.246 (x-check 70.072) | 78.888 (x-check 82.065) | 92.23 (x-check 78.867) | 14.353 (x-check 17.669) | 0.51588 (x-check 0.5189) | 5.9351 (x-check 3.7449) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_typ-res_bcs | 64.761 (x-check 64.761) | 31.546 (x-check 30.32) | 65.246 (x-check 70.072) | 78.888 (x-check 82.065) | 92.23 (x-check 78.867) | 14.353 (x-check 17.669) | 0.51588 (x-check 0.5189) | 5.9351 (x-check 3.7449) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_wcs-res_typ | 64.761 (x-check 64.761) | 31.311 (x-check 30.093) | 65.421 (x-check 70.225) | 78.976 (x-check 82.135) | 94.389 (x-check 79.507) | 14.245 (x-check 17.669) | 0.51588 (x-check 0.5189) | 5.7039 (x-check 3.5503) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_wcs-res_wcs | 64.761 (x-check 64.761) | 31.311 (x-check 30.093) | 65.421 (x-check 70.225) | 78.976 (x-check 82.135) | 94.389 (x-check 79.507) | 14.245 (x-check 17.669) | 0.51588 (x-check 0.5189) | 5.7039 (x-check 3.5503) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_wcs-res_bcs | 64.761 (x-check 64.761) | 31.311 (x-check 30.093) | 65.421 (x-check 70.225) | 78.976 (x-check 82.135) | 94.389 (x-check 79.507) | 14.245 (x-check 17.669) | 0.51588 (x-check 0.5189) | 5.7039 (x-check 3.5503) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_bcs-res_typ | 64.761 (x-check 64.761) | 31.799 (x-check 30.55) | 65.061 (x-check 69.916) | 78.799 (x-check 81.993) | 90.051 (x-check 78.231) | 14.464 (x-check 17.669) | 0.51588 (x-check 0.5189) | 6.2093 (x-check 3.975) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_bcs-res_wcs | 64.761 (x-check 64.761) | 31.799 (x-check 30.55) | 65.061 (x-check 69.916) | 78.799 (x-check 81.993) | 90.051 (x-check 78.231) | 14.464 (x-check 17.669) | 0.51588 (x-check 0.5189) | 6.2093 (x-check 3.975) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| mos_fs-cap_bcs-res_bcs | 64.761 (x-check 64.761) | 31.799 (x-check 30.55) | 65.061 (x-check 69.916) | 78.799 (x-check 81.993) | 90.051 (x-check 78.231) | 14.464 (x-check 17.669) | 0.51588 (x-check 0.5189) | 6.2093 (x-check 3.975) | 4.0475 (x-check 4.0475) | 80.822 (x-check 80.824) |
| worst | low 63.934 at mos_sf-cap_typ-res_typ | low 30.242 at mos_ss-cap_wcs-res_typ | low 65.061 at mos_fs-cap_bcs-res_typ | low 78.799 at mos_fs-cap_bcs-res_typ | high 113.5 at mos_ss-cap_wcs-res_typ | low 14.245 at mos_fs-cap_wcs-res_typ | low 0.51378 at mos_ff-cap_typ-res_typ | high 6.2874 at mos_ff-cap_bcs-res_typ | high 4.0475 at mos_tt-cap_typ-res_typ | high 83.415 at mos_ff-cap_typ-res_typ |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |

## Layout

![ota layout](ota_layout.png)

