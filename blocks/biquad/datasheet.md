# biquad: datasheet

Written by `python3 -m oxstep datasheet --block biquad --form full` from `blocks/biquad/datasheet.yaml` (limits, benches, derivations) and the results under `build/biquad/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block biquad --form full` |
| corner set | full (45 corners) |
| git commit | 22424feb0352a71171d1cc04a0d009ced8337b5a-dirty |
| date | 2026-12-18 16:14 UTC |
| figure check | FAIL (not a sign-off: see scope) |
| scope | schematic only (block.yaml views): the layout, DRC, LVS, extraction and the extracted figures are not built |
| results, schematic | `python3 -m oxstep sim --block biquad --form full --jobs 5`, form full, commit 836999ad048c1a1f698b7bc97bab60ab652ab387, date 2026-12-18 13:48 UTC, netlist build/biquad/biquad.spice, benches clocks, powerup, thd |
| results, extracted | not run: no extracted netlist (block.yaml views: [schematic]) |

## Conditions

| condition | value |
|---|---|
| vdd_v | 1.2 |
| temp_c | 27 |
| fclk_hz | 1600000.0 |
| f0_hz | 100000.0 |
| vref_v | 0.10023744672545484 |
| k0 | 3.990524629937744 |
| vref_settings_v | [0.025059362, 0.050118723, 0.075178085, 0.100237447] |
| ibias_ua | 10.0 |
| corners | all 45 (form full); CI: the three of form short |
| forms | {'full': {'window_periods': 16, 'settle_clocks': 95, 'settle_resolution': 0.0001}, 'short': {'window_periods': 4, 'settle_clocks': 35, 'settle_resolution': 0.001}} |
| netlist | schematic only (no layout yet) |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | verdict |
|---|---|---|---|---|---|---|---|
| thd_db | THD over harmonics 2 to 8 of the coherent FFT of the differential output sampled once per clock at the end of phase 1, over the form's window (full: 16 output periods, the specification's R1; short: 4), Vref = 0.4 V / k0 | <= -50 dB | thd | THD of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | high -91.457 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| amplitude_v | peak amplitude of the fundamental (differential), measured as for R1, at Vref = 0.4 V / k0 (R2 at the last of its four settings) | 0.388 .. 0.412 V | thd | the fundamental of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | 0.999 <= value/x <= 1.001 | low 0.39549 at mos_ff-cap_wcs-res_typ; high 0.39592 at mos_fs-cap_bcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| sfdr_db | the fundamental over the largest other component below fclk/2 (DC and the Nyquist bin excluded) | reported (no limit) | thd | the same reading of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range 91.815 at mos_ss-cap_wcs-res_typ .. 97.654 at mos_tt-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| image15_dbc | the hold's image at 15 f0 on the continuous output (ideal hold: -23.52 dBc) | reported (no limit) | thd | direct correlation of the output with exp(-j 2 pi 15 f0 t) on the simulator's own time points (trapezoidal), against the fundamental's | abs(value - x) <= 0.5 dB | range -25.069 at mos_ss-cap_wcs-res_typ .. -24.181 at mos_ff-cap_bcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| image17_dbc | the hold's image at 17 f0 on the continuous output (ideal hold: -24.61 dBc) | reported (no limit) | thd | as image15_dbc at 17 f0 | abs(value - x) <= 0.5 dB | range -23.964 at mos_ff-cap_bcs-res_typ .. -23.735 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| supply_current_ua | average current from the 1.2 V supply over the window's output periods while generating the R1 tone (both OTAs with their bench bias, drivers and switches) | <= 360 uA | thd | clocks bench: the static current with phase 1 held (another run), plus the drivers' estimate (sizing.dynamic_supply_ua: every gate charged once per clock) | 0.95 <= value/x <= 1.05 | high 171.73 at mos_ff-cap_bcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| nonoverlap_ns | smallest gap from phi1d falling to phi2 rising and from phi2d falling to phi1 rising, each at 20% of VDD, over one output period of clocks (every step of the sequence, both signs) from clock 5 | >= 0.5 ns | clocks | thd bench (another run: trapezoidal at the tone's step cap): over the window's clocks the median gap of each pair, the smaller of the two | abs(value - x) <= 0.3 ns | low 0.82107 at mos_ff-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| powerup_drift_mv | power-up from the all-zero state (supply ramp 0 to 1.2 V in 5 us, then 160 clocks): the largest change of any analog node of B3 (capacitor plates, virtual grounds, outputs) and of any node of its OTAs over the last output period, at the same instant of phase 1 | <= 1 mV | powerup | the same nodes read by ngspice's meas at the two instants (route 1) against Python on ngspice's linearised grid (route 2) | abs(value - x) <= 0.05 mV | high 0.32633 at mos_tt-cap_typ-res_typ (typical corner only) | pass |
| h2_dbc | harmonic 2 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -129.62 at mos_ss-cap_wcs-res_typ .. -109.98 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| h3_dbc | harmonic 3 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -97.654 at mos_tt-cap_wcs-res_typ .. -91.815 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| h4_dbc | harmonic 4 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -134.91 at mos_tt-cap_wcs-res_typ .. -113.75 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| h5_dbc | harmonic 5 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -115.36 at mos_ff-cap_bcs-res_typ .. -103.36 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| h6_dbc | harmonic 6 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -137.84 at mos_tt-cap_wcs-res_typ .. -113.75 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| h7_dbc | harmonic 7 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -124.6 at mos_tt-cap_bcs-res_typ .. -109.82 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |
| h8_dbc | harmonic 8 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 8th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -137.84 at mos_tt-cap_wcs-res_typ .. -113.75 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | incomplete (cross-check not judged at some corners) |

## Stretch rows

The specification's stretch figures: printed, gating nothing.

| id | figure | limit | worst | verdict |
|---|---|---|---|---|
| S1 | thd_db | <= -60 dB | -91.457 at schematic:mos_ss-cap_wcs-res_typ | not judged at 9 of 45 (no value) |
| S2 | sfdr_db | >= 62 dB | 91.815 at schematic:mos_ss-cap_wcs-res_typ | not judged at 9 of 45 (no value) |

## Derivation of the limits

### thd_db

R1: at most -50 dB

### amplitude_v

R2: within 3% of k0 Vref = 0.4 V (k0 = 3.990525 from the design's ideal ratios and step weights, never from the drawn cells, never fitted)

### sfdr_db

reported; S2 judges it (printed, gating nothing)

### image15_dbc

reported beside THD, not counted in it (specification section 4.1)

### image17_dbc

reported beside THD, not counted in it (specification section 4.1)

### supply_current_ua

R5 (400 uA for B1 and B3) less B1's own limit (40 uA)

### nonoverlap_ns

block budget: the two phases' switches never conduct together (a gap measured at 20 % of VDD, below both devices' thresholds)

### powerup_drift_mv

block budget: every analog node periodic at its operating point to 1 mV (run at the typical corner of the full form only, a project choice: the specification names no power-up bench; CI's short form leaves it out)

### h2_dbc

reported (THD's terms)

### h3_dbc

reported (THD's terms)

### h4_dbc

reported (THD's terms)

### h5_dbc

reported (THD's terms)

### h6_dbc

reported (THD's terms)

### h7_dbc

reported (THD's terms)

### h8_dbc

reported (THD's terms)

## Design derivation

### output_node

The generator's output is V2, the output of OTA2, the integrator with CB and the damping CF; the input array feeds OTA1 (CD), whose output V1 reaches OTA2 through CC, and CA returns V2 to OTA1. V2/u = -CJ CC / Den(z) with Den(z) = CD(CB+CF) - (2 CD CB + CD CF - CA CC) z^-1 + CD CB z^-2, the denominator of the thesis's eq. (3.10). For Table 3.10 its DC gain is CJ/CA = -8.29 dB (the thesis's Tables 3.15 and 3.16: -8 dB) and its peak 6.07 dB at 0.992 fclk/16. Reading note: eq. (3.10) as printed (numerator CD CJ z^-1 (1 - z^-1)) has no DC gain: it is the band-pass response of the CB/CF integrator when CJ feeds that integrator.

### ratios

Poles: the bilinear transform (pre-warped to f0 = fclk/16) of an s-domain pair with Q = 5; CB/(CB+CF) and CA CC/(CD(CB+CF)) follow. Gain: |V2/u| = 6 dB at f0 with CC = 1 and CJ = 2 fixes CD(CB+CF); the split CD = CC/|1 - exp(-j w0)| is the one choice the thesis does not state. Known answer: the thesis's own targets give Table 3.10 within 1 % (CA +0.31 %, CB +0.73 %, CC +0.00 %, CD -0.43 %, CF +0.79 %, CJ +0.00 %). Dynamic range: V1 swings 5.306 times V2 at f0; CD and CC are scaled by that factor so that both OTAs swing alike (V2 unchanged).

### unit_cap

kT/C: every switched capacitor leaves 2 kT C of charge noise per clock at its integrator's input; through the filter's noise gains the output noise is 320 uV rms (both sides), -80.0 dBc in one bin of the 16-period FFT, against the budget -80 dBc (the A2 threshold): the unit cell is 7.2 um square (78.9 fF typical, kit model 1.5 fF/um2 + 0.04 fF/um). Matching: with the kit's mismatch model (1 %/sqrt(area) per device) the 99.9th percentile of THD over 400 draws of the branch weights (seed 7) is -87.2 dB, against -70 dB. Each capacitor: whole cells plus one cell of the same width whose length brings area and perimeter to the ratio.

### k0

k0 = 2 |V2/u(f0)| of the design's ideal (dynamic-range-scaled) ratios = 3.990525 (2: each branch's bottom plate goes from one reference to the other; the ideal step weights sin(2 pi n/16) have a fundamental of 1). The drawn cells give 3.990265 (-0.0065 %): reported, never the target, so that a drawn ratio off its design value moves the amplitude against R2. Vref settings (R2: a quarter of R1's level up to R1's), fixed voltages computed once from k0: 25.0594, 50.1187, 75.1781, 100.2374 mV; R1's Vref = 0.4 V / k0 is the last.

### switch_scheme

Bottom-plate sampling with delayed phases: the switch on the virtual-ground side (phi1, phi2) opens before the one on the driven side (phi1d, phi2d), so the charge that stays is the top-plate switch's, taken at vcm or the virtual ground and the same each clock. Transmission gates everywhere (every node sits near mid-supply, where either device alone is weak). Distortion budget (shares of R1's harmonic amplitude, as powers; R1 -50 dB): capacitor mismatch (array weights) -60.0 dBc (estimate -87.2 dBc); charge injection -57.0 dBc (estimate -95.9 dBc); clock feedthrough -60.0 dBc; switch on-resistance -60.0 dBc (estimate -240.0 dBc); OTA settling and slewing -55.2 dBc; OTA nonlinearity -54.0 dBc. Charge injection: only the virtual ground's excursion (output over the OTA's 61.6 dB) makes it signal-dependent. Clock feedthrough: the gate overlap's charge is the same each clock and the same on both sides (an offset, no harmonic). On-resistance: 4.1 kOhm with the largest switched capacitor gives tau = 1.71 ns against a 281 ns phase. Settling, slewing and the OTAs' nonlinearity are left to the OTA's budget (blocks/ota/datasheet.yaml) and measured by the THD bench.

### phases

Phases from the master clock: cross-coupled NOR gates, each phase delayed through two long-channel inverters to its d-phase, and the other NOR fed from the d-phase through two more, so phi2 rises only after phi1d has fallen (and back). B4 is clocked by phase 1 (pin seqclk), so a select never changes between a branch's sample and its transfer.

### bench

thd: a start from listed initial conditions (the periodic steady state after step 15 of the drawn-ratio equations with each OTA's finite gain, 62.8 dB, and 50 fF at each virtual ground; virtual grounds at vcm, each CMFB node at 0.3 V), phase 1 held 2 us. The start is within 0.002 of the tone of the steady state; at the pole radius 0.96244 per clock the window opens after 95 clocks in the full form (below 0.0001, plus one period to measure it; window 16 periods) and after 35 clocks in the short form (below 0.001, plus one period to measure it; window 4 periods). The run fails unless the measured period-to-period residual over the window is below the form's resolution. Each OTA's bias: an ideal 10 uA source with 1 pF on the pin.

## Values per corner: schematic

| corner | thd_db | amplitude_v | sfdr_db | image15_dbc | image17_dbc | supply_current_ua | nonoverlap_ns | powerup_drift_mv | h2_dbc | h3_dbc | h4_dbc | h5_dbc | h6_dbc | h7_dbc | h8_dbc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | <= -50 dB | 0.388 .. 0.412 V | reported (no limit) | reported (no limit) | reported (no limit) | <= 360 uA | >= 0.5 ns | <= 1 mV | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) |
| mos_tt-cap_typ-res_typ | -96.084 (x-check -96.077, agrees) | 0.39565 (x-check 0.39565, agrees) | 96.189 (x-check 96.184, agrees) | -24.408 (x-check -24.316, agrees) | -23.853 (x-check -23.941, agrees) | 166.31 (x-check 166.51, agrees) | 0.95604 (x-check 0.91063, agrees) | 0.32633 (x-check 0.3263, agrees) | -123.49 (x-check -123.13, agrees) | -96.189 (x-check -96.184, agrees) | -133.61 (x-check -133.05, agrees) | -113.04 (x-check -113.01, agrees) | -133.82 (x-check -133.82, agrees) | -123.6 (x-check -123.56, agrees) | -133.82 (x-check -133.82, agrees) |
| mos_tt-cap_typ-res_wcs | -96.084 (x-check -96.077, agrees) | 0.39565 (x-check 0.39565, agrees) | 96.189 (x-check 96.184, agrees) | -24.408 (x-check -24.316, agrees) | -23.853 (x-check -23.941, agrees) | 166.31 (x-check 166.51, agrees) | 0.95604 (x-check 0.91063, agrees) | typical corner only | -123.49 (x-check -123.13, agrees) | -96.189 (x-check -96.184, agrees) | -133.61 (x-check -133.05, agrees) | -113.04 (x-check -113.01, agrees) | -133.82 (x-check -133.82, agrees) | -123.6 (x-check -123.56, agrees) | -133.82 (x-check -133.82, agrees) |
| mos_tt-cap_typ-res_bcs | -96.084 (x-check -96.077, agrees) | 0.39565 (x-check 0.39565, agrees) | 96.189 (x-check 96.184, agrees) | -24.408 (x-check -24.316, agrees) | -23.853 (x-check -23.941, agrees) | 166.31 (x-check 166.51, agrees) | 0.95604 (x-check 0.91063, agrees) | typical corner only | -123.49 (x-check -123.13, agrees) | -96.189 (x-check -96.184, agrees) | -133.61 (x-check -133.05, agrees) | -113.04 (x-check -113.01, agrees) | -133.82 (x-check -133.82, agrees) | -123.6 (x-check -123.56, agrees) | -133.82 (x-check -133.82, agrees) |
| mos_tt-cap_wcs-res_typ | -97.523 (x-check -97.518, agrees) | 0.39558 (x-check 0.39558, agrees) | 97.654 (x-check 97.65, agrees) | -24.496 (x-check -24.398, agrees) | -23.807 (x-check -23.901, agrees) | 166.31 (x-check 166.51, agrees) | 0.95087 (x-check 0.91022, agrees) | typical corner only | -120.28 (x-check -120.11, agrees) | -97.654 (x-check -97.65, agrees) | -134.91 (x-check -134.77, agrees) | -114.24 (x-check -114.23, agrees) | -137.84 (x-check -137.84, agrees) | -122.78 (x-check -122.8, agrees) | -137.84 (x-check -137.84, agrees) |
| mos_tt-cap_wcs-res_wcs | -97.523 (x-check -97.518, agrees) | 0.39558 (x-check 0.39558, agrees) | 97.654 (x-check 97.65, agrees) | -24.496 (x-check -24.398, agrees) | -23.807 (x-check -23.901, agrees) | 166.31 (x-check 166.51, agrees) | 0.95087 (x-check 0.91022, agrees) | typical corner only | -120.28 (x-check -120.11, agrees) | -97.654 (x-check -97.65, agrees) | -134.91 (x-check -134.77, agrees) | -114.24 (x-check -114.23, agrees) | -137.84 (x-check -137.84, agrees) | -122.78 (x-check -122.8, agrees) | -137.84 (x-check -137.84, agrees) |
| mos_tt-cap_wcs-res_bcs | -97.523 (x-check -97.518, agrees) | 0.39558 (x-check 0.39558, agrees) | 97.654 (x-check 97.65, agrees) | -24.496 (x-check -24.398, agrees) | -23.807 (x-check -23.901, agrees) | 166.31 (x-check 166.51, agrees) | 0.95087 (x-check 0.91022, agrees) | typical corner only | -120.28 (x-check -120.11, agrees) | -97.654 (x-check -97.65, agrees) | -134.91 (x-check -134.77, agrees) | -114.24 (x-check -114.23, agrees) | -137.84 (x-check -137.84, agrees) | -122.78 (x-check -122.8, agrees) | -137.84 (x-check -137.84, agrees) |
| mos_tt-cap_bcs-res_typ | -94.872 (x-check -94.861, agrees) | 0.39572 (x-check 0.39572, agrees) | 94.948 (x-check 94.939, agrees) | -24.317 (x-check -24.235, agrees) | -23.91 (x-check -23.985, agrees) | 166.32 (x-check 166.51, agrees) | 0.92699 (x-check 0.91042, agrees) | typical corner only | -120.79 (x-check -120.61, agrees) | -94.948 (x-check -94.939, agrees) | -130.9 (x-check -130.51, agrees) | -113.57 (x-check -113.54, agrees) | -132.2 (x-check -132.2, agrees) | -124.6 (x-check -124.55, agrees) | -132.2 (x-check -132.2, agrees) |
| mos_tt-cap_bcs-res_wcs | -94.872 (x-check -94.861, agrees) | 0.39572 (x-check 0.39572, agrees) | 94.948 (x-check 94.939, agrees) | -24.317 (x-check -24.235, agrees) | -23.91 (x-check -23.985, agrees) | 166.32 (x-check 166.51, agrees) | 0.92699 (x-check 0.91042, agrees) | typical corner only | -120.79 (x-check -120.61, agrees) | -94.948 (x-check -94.939, agrees) | -130.9 (x-check -130.51, agrees) | -113.57 (x-check -113.54, agrees) | -132.2 (x-check -132.2, agrees) | -124.6 (x-check -124.55, agrees) | -132.2 (x-check -132.2, agrees) |
| mos_tt-cap_bcs-res_bcs | -94.872 (x-check -94.861, agrees) | 0.39572 (x-check 0.39572, agrees) | 94.948 (x-check 94.939, agrees) | -24.317 (x-check -24.235, agrees) | -23.91 (x-check -23.985, agrees) | 166.32 (x-check 166.51, agrees) | 0.92699 (x-check 0.91042, agrees) | typical corner only | -120.79 (x-check -120.61, agrees) | -94.948 (x-check -94.939, agrees) | -130.9 (x-check -130.51, agrees) | -113.57 (x-check -113.54, agrees) | -132.2 (x-check -132.2, agrees) | -124.6 (x-check -124.55, agrees) | -132.2 (x-check -132.2, agrees) |
| mos_ss-cap_typ-res_typ | -93.882 (x-check -93.876, agrees) | 0.39577 (x-check 0.39577, agrees) | 94.089 (x-check 94.087, agrees) | -24.929 (x-check -24.816, agrees) | -23.755 (x-check -23.872, agrees) | 161.05 (x-check 161.43, agrees) | 1.0181 (x-check 0.855, agrees) | typical corner only | -117.72 (x-check -117.72, agrees) | -94.089 (x-check -94.087, agrees) | -117.72 (x-check -117.72, agrees) | -108.33 (x-check -108.27, agrees) | -117.72 (x-check -117.72, agrees) | -114.13 (x-check -114.02, agrees) | -117.72 (x-check -117.72, agrees) |
| mos_ss-cap_typ-res_wcs | -93.882 (x-check -93.876, agrees) | 0.39577 (x-check 0.39577, agrees) | 94.089 (x-check 94.087, agrees) | -24.929 (x-check -24.816, agrees) | -23.755 (x-check -23.872, agrees) | 161.05 (x-check 161.43, agrees) | 1.0181 (x-check 0.855, agrees) | typical corner only | -117.72 (x-check -117.72, agrees) | -94.089 (x-check -94.087, agrees) | -117.72 (x-check -117.72, agrees) | -108.33 (x-check -108.27, agrees) | -117.72 (x-check -117.72, agrees) | -114.13 (x-check -114.02, agrees) | -117.72 (x-check -117.72, agrees) |
| mos_ss-cap_typ-res_bcs | -93.882 (x-check -93.876, agrees) | 0.39577 (x-check 0.39577, agrees) | 94.089 (x-check 94.087, agrees) | -24.929 (x-check -24.816, agrees) | -23.755 (x-check -23.872, agrees) | 161.05 (x-check 161.43, agrees) | 1.0181 (x-check 0.855, agrees) | typical corner only | -117.72 (x-check -117.72, agrees) | -94.089 (x-check -94.087, agrees) | -117.72 (x-check -117.72, agrees) | -108.33 (x-check -108.27, agrees) | -117.72 (x-check -117.72, agrees) | -114.13 (x-check -114.02, agrees) | -117.72 (x-check -117.72, agrees) |
| mos_ss-cap_wcs-res_typ | -91.457 (x-check -91.451, agrees) | 0.3958 (x-check 0.3958, agrees) | 91.815 (x-check 91.812, agrees) | -25.069 (x-check -24.955, agrees) | -23.735 (x-check -23.854, agrees) | 161.05 (x-check 161.43, agrees) | 1.0182 (x-check 0.855, agrees) | typical corner only | -129.62 (x-check -129.62, agrees) | -91.815 (x-check -91.812, agrees) | -129.62 (x-check -129.62, agrees) | -103.36 (x-check -103.33, agrees) | -129.62 (x-check -129.62, agrees) | -109.82 (x-check -109.74, agrees) | -129.62 (x-check -129.62, agrees) |
| mos_ss-cap_wcs-res_wcs | -91.457 (x-check -91.451, agrees) | 0.3958 (x-check 0.3958, agrees) | 91.815 (x-check 91.812, agrees) | -25.069 (x-check -24.955, agrees) | -23.735 (x-check -23.854, agrees) | 161.05 (x-check 161.43, agrees) | 1.0182 (x-check 0.855, agrees) | typical corner only | -129.62 (x-check -129.62, agrees) | -91.815 (x-check -91.812, agrees) | -129.62 (x-check -129.62, agrees) | -103.36 (x-check -103.33, agrees) | -129.62 (x-check -129.62, agrees) | -109.82 (x-check -109.74, agrees) | -129.62 (x-check -129.62, agrees) |
| mos_ss-cap_wcs-res_bcs | -91.457 (x-check -91.451, agrees) | 0.3958 (x-check 0.3958, agrees) | 91.815 (x-check 91.812, agrees) | -25.069 (x-check -24.955, agrees) | -23.735 (x-check -23.854, agrees) | 161.05 (x-check 161.43, agrees) | 1.0182 (x-check 0.855, agrees) | typical corner only | -129.62 (x-check -129.62, agrees) | -91.815 (x-check -91.812, agrees) | -129.62 (x-check -129.62, agrees) | -103.36 (x-check -103.33, agrees) | -129.62 (x-check -129.62, agrees) | -109.82 (x-check -109.74, agrees) | -129.62 (x-check -129.62, agrees) |
| mos_ss-cap_bcs-res_typ | -94.933 (x-check -94.933, agrees) | 0.39581 (x-check 0.39581, agrees) | 94.996 (x-check 94.997, agrees) | -24.786 (x-check -24.679, agrees) | -23.789 (x-check -23.898, agrees) | 161.05 (x-check 161.43, agrees) | 1.0181 (x-check 0.855, agrees) | typical corner only | -125.22 (x-check -125.01, agrees) | -94.996 (x-check -94.997, agrees) | -131.73 (x-check -131.73, agrees) | -114.46 (x-check -114.42, agrees) | -130.5 (x-check -130.27, agrees) | -122.4 (x-check -122.29, agrees) | -135.85 (x-check -135.61, agrees) |
| mos_ss-cap_bcs-res_wcs | -94.933 (x-check -94.933, agrees) | 0.39581 (x-check 0.39581, agrees) | 94.996 (x-check 94.997, agrees) | -24.786 (x-check -24.679, agrees) | -23.789 (x-check -23.898, agrees) | 161.05 (x-check 161.43, agrees) | 1.0181 (x-check 0.855, agrees) | typical corner only | -125.22 (x-check -125.01, agrees) | -94.996 (x-check -94.997, agrees) | -131.73 (x-check -131.73, agrees) | -114.46 (x-check -114.42, agrees) | -130.5 (x-check -130.27, agrees) | -122.4 (x-check -122.29, agrees) | -135.85 (x-check -135.61, agrees) |
| mos_ss-cap_bcs-res_bcs | -94.933 (x-check -94.933, agrees) | 0.39581 (x-check 0.39581, agrees) | 94.996 (x-check 94.997, agrees) | -24.786 (x-check -24.679, agrees) | -23.789 (x-check -23.898, agrees) | 161.05 (x-check 161.43, agrees) | 1.0181 (x-check 0.855, agrees) | typical corner only | -125.22 (x-check -125.01, agrees) | -94.996 (x-check -94.997, agrees) | -131.73 (x-check -131.73, agrees) | -114.46 (x-check -114.42, agrees) | -130.5 (x-check -130.27, agrees) | -122.4 (x-check -122.29, agrees) | -135.85 (x-check -135.61, agrees) |
| mos_ff-cap_typ-res_typ | -94.898 (x-check -94.804, agrees) | 0.39557 (x-check 0.39557, agrees) | 95.098 (x-check 95.03, agrees) | -24.247 (x-check -24.178, agrees) | -23.91 (x-check -23.959, agrees) | 171.73 (x-check 171.71, agrees) | 0.84158 (x-check 0.74081, agrees) | typical corner only | -109.98 (x-check -109.27, agrees) | -95.098 (x-check -95.03, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) |
| mos_ff-cap_typ-res_wcs | -94.898 (x-check -94.804, agrees) | 0.39557 (x-check 0.39557, agrees) | 95.098 (x-check 95.03, agrees) | -24.247 (x-check -24.178, agrees) | -23.91 (x-check -23.959, agrees) | 171.73 (x-check 171.71, agrees) | 0.84158 (x-check 0.74081, agrees) | typical corner only | -109.98 (x-check -109.27, agrees) | -95.098 (x-check -95.03, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) |
| mos_ff-cap_typ-res_bcs | -94.898 (x-check -94.804, agrees) | 0.39557 (x-check 0.39557, agrees) | 95.098 (x-check 95.03, agrees) | -24.247 (x-check -24.178, agrees) | -23.91 (x-check -23.959, agrees) | 171.73 (x-check 171.71, agrees) | 0.84158 (x-check 0.74081, agrees) | typical corner only | -109.98 (x-check -109.27, agrees) | -95.098 (x-check -95.03, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) | -113.75 (x-check -113.75, agrees) |
| mos_ff-cap_wcs-res_typ | -96.678 (x-check -96.694, agrees) | 0.39549 (x-check 0.39549, agrees) | 96.769 (x-check 96.782, agrees) | -24.312 (x-check -24.243, agrees) | -23.861 (x-check -23.913, agrees) | 171.72 (x-check 171.72, agrees) | 0.82107 (x-check 0.74069, agrees) | typical corner only | -125.03 (x-check -125.17, agrees) | -96.769 (x-check -96.782, agrees) | -125.17 (x-check -125.17, agrees) | -115.08 (x-check -115.13, agrees) | -123.69 (x-check -123.73, agrees) | -124.54 (x-check -124.88, agrees) | -125.17 (x-check -125.17, agrees) |
| mos_ff-cap_wcs-res_wcs | -96.678 (x-check -96.694, agrees) | 0.39549 (x-check 0.39549, agrees) | 96.769 (x-check 96.782, agrees) | -24.312 (x-check -24.243, agrees) | -23.861 (x-check -23.913, agrees) | 171.72 (x-check 171.72, agrees) | 0.82107 (x-check 0.74069, agrees) | typical corner only | -125.03 (x-check -125.17, agrees) | -96.769 (x-check -96.782, agrees) | -125.17 (x-check -125.17, agrees) | -115.08 (x-check -115.13, agrees) | -123.69 (x-check -123.73, agrees) | -124.54 (x-check -124.88, agrees) | -125.17 (x-check -125.17, agrees) |
| mos_ff-cap_wcs-res_bcs | -96.678 (x-check -96.694, agrees) | 0.39549 (x-check 0.39549, agrees) | 96.769 (x-check 96.782, agrees) | -24.312 (x-check -24.243, agrees) | -23.861 (x-check -23.913, agrees) | 171.72 (x-check 171.72, agrees) | 0.82107 (x-check 0.74069, agrees) | typical corner only | -125.03 (x-check -125.17, agrees) | -96.769 (x-check -96.782, agrees) | -125.17 (x-check -125.17, agrees) | -115.08 (x-check -115.13, agrees) | -123.69 (x-check -123.73, agrees) | -124.54 (x-check -124.88, agrees) | -125.17 (x-check -125.17, agrees) |
| mos_ff-cap_bcs-res_typ | -95.266 (x-check -95.253, agrees) | 0.39562 (x-check 0.39562, agrees) | 95.355 (x-check 95.354, agrees) | -24.181 (x-check -24.113, agrees) | -23.964 (x-check -24.008, agrees) | 171.73 (x-check 171.7, agrees) | 0.82376 (x-check 0.7408, agrees) | typical corner only | -115.36 (x-check -115.36, agrees) | -95.355 (x-check -95.354, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) |
| mos_ff-cap_bcs-res_wcs | -95.266 (x-check -95.253, agrees) | 0.39562 (x-check 0.39562, agrees) | 95.355 (x-check 95.354, agrees) | -24.181 (x-check -24.113, agrees) | -23.964 (x-check -24.008, agrees) | 171.73 (x-check 171.7, agrees) | 0.82376 (x-check 0.7408, agrees) | typical corner only | -115.36 (x-check -115.36, agrees) | -95.355 (x-check -95.354, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) |
| mos_ff-cap_bcs-res_bcs | -95.266 (x-check -95.253, agrees) | 0.39562 (x-check 0.39562, agrees) | 95.355 (x-check 95.354, agrees) | -24.181 (x-check -24.113, agrees) | -23.964 (x-check -24.008, agrees) | 171.73 (x-check 171.7, agrees) | 0.82376 (x-check 0.7408, agrees) | typical corner only | -115.36 (x-check -115.36, agrees) | -95.355 (x-check -95.354, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) | -115.36 (x-check -115.36, agrees) |
| mos_sf-cap_typ-res_typ | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_typ-res_wcs | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_typ-res_bcs | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_wcs-res_typ | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_wcs-res_wcs | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_wcs-res_bcs | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_bcs-res_typ | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_bcs-res_wcs | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_sf-cap_bcs-res_bcs | not run | not run | not run | not run | not run | not run | not run | typical corner only | not run | not run | not run | not run | not run | not run | not run |
| mos_fs-cap_typ-res_typ | -96.436 (x-check -96.428, agrees) | 0.39584 (x-check 0.39584, agrees) | 96.561 (x-check 96.556, agrees) | -24.376 (x-check -24.306, agrees) | -23.88 (x-check -23.947, agrees) | 166.5 (x-check 166.63, agrees) | 0.93804 (x-check 0.84801, agrees) | typical corner only | -120.39 (x-check -120.39, agrees) | -96.561 (x-check -96.556, agrees) | -120.39 (x-check -120.39, agrees) | -113.08 (x-check -112.96, agrees) | -120.39 (x-check -120.39, agrees) | -120.39 (x-check -120.39, agrees) | -120.39 (x-check -120.39, agrees) |
| mos_fs-cap_typ-res_wcs | -96.436 (x-check -96.428, agrees) | 0.39584 (x-check 0.39584, agrees) | 96.561 (x-check 96.556, agrees) | -24.376 (x-check -24.306, agrees) | -23.88 (x-check -23.947, agrees) | 166.5 (x-check 166.63, agrees) | 0.93804 (x-check 0.84801, agrees) | typical corner only | -120.39 (x-check -120.39, agrees) | -96.561 (x-check -96.556, agrees) | -120.39 (x-check -120.39, agrees) | -113.08 (x-check -112.96, agrees) | -120.39 (x-check -120.39, agrees) | -120.39 (x-check -120.39, agrees) | -120.39 (x-check -120.39, agrees) |
| mos_fs-cap_typ-res_bcs | -96.436 (x-check -96.428, agrees) | 0.39584 (x-check 0.39584, agrees) | 96.561 (x-check 96.556, agrees) | -24.376 (x-check -24.306, agrees) | -23.88 (x-check -23.947, agrees) | 166.5 (x-check 166.63, agrees) | 0.93804 (x-check 0.84801, agrees) | typical corner only | -120.39 (x-check -120.39, agrees) | -96.561 (x-check -96.556, agrees) | -120.39 (x-check -120.39, agrees) | -113.08 (x-check -112.96, agrees) | -120.39 (x-check -120.39, agrees) | -120.39 (x-check -120.39, agrees) | -120.39 (x-check -120.39, agrees) |
| mos_fs-cap_wcs-res_typ | -97.512 (x-check -97.521, agrees) | 0.39577 (x-check 0.39577, agrees) | 97.65 (x-check 97.659, agrees) | -24.467 (x-check -24.392, agrees) | -23.83 (x-check -23.907, agrees) | 166.5 (x-check 166.64, agrees) | 0.94833 (x-check 0.84642, agrees) | typical corner only | -121.55 (x-check -121.55, agrees) | -97.65 (x-check -97.659, agrees) | -121.55 (x-check -121.55, agrees) | -113.19 (x-check -113.26, agrees) | -121.55 (x-check -121.55, agrees) | -121.55 (x-check -121.55, agrees) | -121.55 (x-check -121.55, agrees) |
| mos_fs-cap_wcs-res_wcs | -97.512 (x-check -97.521, agrees) | 0.39577 (x-check 0.39577, agrees) | 97.65 (x-check 97.659, agrees) | -24.467 (x-check -24.392, agrees) | -23.83 (x-check -23.907, agrees) | 166.5 (x-check 166.64, agrees) | 0.94833 (x-check 0.84642, agrees) | typical corner only | -121.55 (x-check -121.55, agrees) | -97.65 (x-check -97.659, agrees) | -121.55 (x-check -121.55, agrees) | -113.19 (x-check -113.26, agrees) | -121.55 (x-check -121.55, agrees) | -121.55 (x-check -121.55, agrees) | -121.55 (x-check -121.55, agrees) |
| mos_fs-cap_wcs-res_bcs | -97.512 (x-check -97.521, agrees) | 0.39577 (x-check 0.39577, agrees) | 97.65 (x-check 97.659, agrees) | -24.467 (x-check -24.392, agrees) | -23.83 (x-check -23.907, agrees) | 166.5 (x-check 166.64, agrees) | 0.94833 (x-check 0.84642, agrees) | typical corner only | -121.55 (x-check -121.55, agrees) | -97.65 (x-check -97.659, agrees) | -121.55 (x-check -121.55, agrees) | -113.19 (x-check -113.26, agrees) | -121.55 (x-check -121.55, agrees) | -121.55 (x-check -121.55, agrees) | -121.55 (x-check -121.55, agrees) |
| mos_fs-cap_bcs-res_typ | -95.614 (x-check -95.62, agrees) | 0.39592 (x-check 0.39592, agrees) | 95.743 (x-check 95.737, agrees) | -24.289 (x-check -24.23, agrees) | -23.934 (x-check -23.99, agrees) | 166.5 (x-check 166.63, agrees) | 0.94551 (x-check 0.8453, agrees) | typical corner only | -114.24 (x-check -115.02, agrees) | -95.743 (x-check -95.737, agrees) | -115.02 (x-check -115.02, agrees) | -114.97 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) |
| mos_fs-cap_bcs-res_wcs | -95.614 (x-check -95.62, agrees) | 0.39592 (x-check 0.39592, agrees) | 95.743 (x-check 95.737, agrees) | -24.289 (x-check -24.23, agrees) | -23.934 (x-check -23.99, agrees) | 166.5 (x-check 166.63, agrees) | 0.94551 (x-check 0.8453, agrees) | typical corner only | -114.24 (x-check -115.02, agrees) | -95.743 (x-check -95.737, agrees) | -115.02 (x-check -115.02, agrees) | -114.97 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) |
| mos_fs-cap_bcs-res_bcs | -95.614 (x-check -95.62, agrees) | 0.39592 (x-check 0.39592, agrees) | 95.743 (x-check 95.737, agrees) | -24.289 (x-check -24.23, agrees) | -23.934 (x-check -23.99, agrees) | 166.5 (x-check 166.63, agrees) | 0.94551 (x-check 0.8453, agrees) | typical corner only | -114.24 (x-check -115.02, agrees) | -95.743 (x-check -95.737, agrees) | -115.02 (x-check -115.02, agrees) | -114.97 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) | -115.02 (x-check -115.02, agrees) |
| worst | high -91.457 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | low 0.39549 at mos_ff-cap_wcs-res_typ; high 0.39592 at mos_fs-cap_bcs-res_typ (only 36 of 45 corners run) | range 91.815 at mos_ss-cap_wcs-res_typ .. 97.654 at mos_tt-cap_wcs-res_typ (only 36 of 45 corners run) | range -25.069 at mos_ss-cap_wcs-res_typ .. -24.181 at mos_ff-cap_bcs-res_typ (only 36 of 45 corners run) | range -23.964 at mos_ff-cap_bcs-res_typ .. -23.735 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | high 171.73 at mos_ff-cap_bcs-res_typ (only 36 of 45 corners run) | low 0.82107 at mos_ff-cap_wcs-res_typ (only 36 of 45 corners run) | high 0.32633 at mos_tt-cap_typ-res_typ (typical corner only) | range -129.62 at mos_ss-cap_wcs-res_typ .. -109.98 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | range -97.654 at mos_tt-cap_wcs-res_typ .. -91.815 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | range -134.91 at mos_tt-cap_wcs-res_typ .. -113.75 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | range -115.36 at mos_ff-cap_bcs-res_typ .. -103.36 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | range -137.84 at mos_tt-cap_wcs-res_typ .. -113.75 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) | range -124.6 at mos_tt-cap_bcs-res_typ .. -109.82 at mos_ss-cap_wcs-res_typ (only 36 of 45 corners run) | range -137.84 at mos_tt-cap_wcs-res_typ .. -113.75 at mos_ff-cap_typ-res_typ (only 36 of 45 corners run) |

## Values per corner: extracted

not run: no extracted netlist (block.yaml views: [schematic])

## Bench retries

Runs repeated at another step cap after a timestep collapse; the last attempt's figures count.

| source | corner | bench | attempts |
|---|---|---|---|
| schematic | mos_fs-cap_typ-res_bcs | thd | first run: 'doAnalyses: TRAN:  Timestep too small; time = 0.000125751, timestep = 1.25e-20: cause unrecorded.'; {'tmax_ns': 8.0}: ran through |
| schematic | mos_fs-cap_typ-res_typ | thd | first run: 'doAnalyses: TRAN:  Timestep too small; time = 0.000125751, timestep = 1.25e-20: cause unrecorded.'; {'tmax_ns': 8.0}: ran through |
| schematic | mos_fs-cap_typ-res_wcs | thd | first run: 'doAnalyses: TRAN:  Timestep too small; time = 0.000125751, timestep = 1.25e-20: cause unrecorded.'; {'tmax_ns': 8.0}: ran through |

## Reported beside the figures: schematic

Values the benches report beside the figures (never judged).

| corner | amplitude_steady_v | fit_residual_rms_v | fit_samples | floor_dbc | h_steady_dbc.2 | h_steady_dbc.3 | h_steady_dbc.4 | h_steady_dbc.5 | h_steady_dbc.6 | h_steady_dbc.7 | h_steady_dbc.8 | leakage_dbc | nonoverlap_meas_clocks_5_6_ns | pole_angle | pole_radius | settle_residual | thd_by_sample_before_ns.10.0 | thd_by_sample_before_ns.100.0 | thd_by_sample_before_ns.20.0 | thd_by_sample_before_ns.200.0 | thd_steady_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt-cap_typ-res_typ | 0.39565 | 2.867e-07 | [8, 351] | -133.82 | -123.42 | -96.161 | -132.69 | -112.98 | -140.97 | -123.62 | -156.3 | -138.67 | 0.961 | 0.39033 | 0.96214 | 1.2696e-05 | -96.084 | -96.229 | -96.058 | -85.357 | -96.054 |
| mos_tt-cap_typ-res_wcs | 0.39565 | 2.867e-07 | [8, 351] | -133.82 | -123.42 | -96.161 | -132.69 | -112.98 | -140.97 | -123.62 | -156.3 | -138.67 | 0.961 | 0.39033 | 0.96214 | 1.2696e-05 | -96.084 | -96.229 | -96.058 | -85.357 | -96.054 |
| mos_tt-cap_typ-res_bcs | 0.39565 | 2.867e-07 | [8, 351] | -133.82 | -123.42 | -96.161 | -132.69 | -112.98 | -140.97 | -123.62 | -156.3 | -138.67 | 0.961 | 0.39033 | 0.96214 | 1.2696e-05 | -96.084 | -96.229 | -96.058 | -85.357 | -96.054 |
| mos_tt-cap_wcs-res_typ | 0.39558 | 1.6812e-07 | [8, 351] | -137.84 | -119.13 | -97.614 | -132.6 | -114.22 | -136.45 | -123.03 | -146.14 | -136.19 | 0.961 | 0.39049 | 0.96212 | 1.3933e-05 | -97.523 | -97.828 | -97.476 | -85.603 | -97.476 |
| mos_tt-cap_wcs-res_wcs | 0.39558 | 1.6812e-07 | [8, 351] | -137.84 | -119.13 | -97.614 | -132.6 | -114.22 | -136.45 | -123.03 | -146.14 | -136.19 | 0.961 | 0.39049 | 0.96212 | 1.3933e-05 | -97.523 | -97.828 | -97.476 | -85.603 | -97.476 |
| mos_tt-cap_wcs-res_bcs | 0.39558 | 1.6812e-07 | [8, 351] | -137.84 | -119.13 | -97.614 | -132.6 | -114.22 | -136.45 | -123.03 | -146.14 | -136.19 | 0.961 | 0.39049 | 0.96212 | 1.3933e-05 | -97.523 | -97.828 | -97.476 | -85.603 | -97.476 |
| mos_tt-cap_bcs-res_typ | 0.39572 | 3.5007e-07 | [8, 351] | -132.2 | -121.59 | -94.921 | -131.22 | -113.51 | -135.76 | -124.4 | -145.38 | -139.29 | 0.931 | 0.39059 | 0.96205 | 1.2653e-05 | -94.872 | -94.86 | -94.87 | -85.811 | -94.846 |
| mos_tt-cap_bcs-res_wcs | 0.39572 | 3.5007e-07 | [8, 351] | -132.2 | -121.59 | -94.921 | -131.22 | -113.51 | -135.76 | -124.4 | -145.38 | -139.29 | 0.931 | 0.39059 | 0.96205 | 1.2653e-05 | -94.872 | -94.86 | -94.87 | -85.811 | -94.846 |
| mos_tt-cap_bcs-res_bcs | 0.39572 | 3.5007e-07 | [8, 351] | -132.2 | -121.59 | -94.921 | -131.22 | -113.51 | -135.76 | -124.4 | -145.38 | -139.29 | 0.931 | 0.39059 | 0.96205 | 1.2653e-05 | -94.872 | -94.86 | -94.87 | -85.811 | -94.846 |
| mos_ss-cap_typ-res_typ | 0.39577 | 1.9166e-06 | [8, 351] | -117.72 | -121.94 | -94.064 | -130.88 | -108.26 | -144 | -114.08 | -160.51 | -135.95 | 1.06 | 0.38972 | 0.9632 | 2.2513e-05 | -93.882 | -93.904 | -93.925 | -74.981 | -93.853 |
| mos_ss-cap_typ-res_wcs | 0.39577 | 1.9166e-06 | [8, 351] | -117.72 | -121.94 | -94.064 | -130.88 | -108.26 | -144 | -114.08 | -160.51 | -135.95 | 1.06 | 0.38972 | 0.9632 | 2.2513e-05 | -93.882 | -93.904 | -93.925 | -74.981 | -93.853 |
| mos_ss-cap_typ-res_bcs | 0.39577 | 1.9166e-06 | [8, 351] | -117.72 | -121.94 | -94.064 | -130.88 | -108.26 | -144 | -114.08 | -160.51 | -135.95 | 1.06 | 0.38972 | 0.9632 | 2.2513e-05 | -93.882 | -93.904 | -93.925 | -74.981 | -93.853 |
| mos_ss-cap_wcs-res_typ | 0.3958 | 4.6265e-07 | [8, 351] | -129.62 | -135.39 | -91.787 | -148.72 | -103.32 | -143.92 | -109.75 | -144.31 | -133.76 | 1.058 | 0.39043 | 0.96222 | 2.2563e-05 | -91.457 | -91.842 | -91.49 | -72.054 | -91.427 |
| mos_ss-cap_wcs-res_wcs | 0.3958 | 4.6265e-07 | [8, 351] | -129.62 | -135.39 | -91.787 | -148.72 | -103.32 | -143.92 | -109.75 | -144.31 | -133.76 | 1.058 | 0.39043 | 0.96222 | 2.2563e-05 | -91.457 | -91.842 | -91.49 | -72.054 | -91.427 |
| mos_ss-cap_wcs-res_bcs | 0.3958 | 4.6265e-07 | [8, 351] | -129.62 | -135.39 | -91.787 | -148.72 | -103.32 | -143.92 | -109.75 | -144.31 | -133.76 | 1.058 | 0.39043 | 0.96222 | 2.2563e-05 | -91.457 | -91.842 | -91.49 | -72.054 | -91.427 |
| mos_ss-cap_bcs-res_typ | 0.39581 | 1.9441e-07 | [8, 351] | -136.6 | -122.72 | -94.975 | -129.77 | -114.51 | -129.06 | -122.78 | -134.54 | -135.02 | 1.06 | 0.39069 | 0.96222 | 1.4546e-05 | -94.933 | -94.696 | -94.97 | -78.431 | -94.909 |
| mos_ss-cap_bcs-res_wcs | 0.39581 | 1.9441e-07 | [8, 351] | -136.6 | -122.72 | -94.975 | -129.77 | -114.51 | -129.06 | -122.78 | -134.54 | -135.02 | 1.06 | 0.39069 | 0.96222 | 1.4546e-05 | -94.933 | -94.696 | -94.97 | -78.431 | -94.909 |
| mos_ss-cap_bcs-res_bcs | 0.39581 | 1.9441e-07 | [8, 351] | -136.6 | -122.72 | -94.975 | -129.77 | -114.51 | -129.06 | -122.78 | -134.54 | -135.02 | 1.06 | 0.39069 | 0.96222 | 1.4546e-05 | -94.933 | -94.696 | -94.97 | -78.431 | -94.909 |
| mos_ff-cap_typ-res_typ | 0.39557 | 3.0325e-06 | [8, 351] | -113.75 | -109.79 | -95.001 | -116.06 | -117.41 | -126.33 | -127.9 | -147.37 | -134.02 | 0.856 | 0.38903 | 0.96223 | 2.9813e-05 | -94.898 | -94.46 | -94.913 | -89.504 | -94.797 |
| mos_ff-cap_typ-res_wcs | 0.39557 | 3.0325e-06 | [8, 351] | -113.75 | -109.79 | -95.001 | -116.06 | -117.41 | -126.33 | -127.9 | -147.37 | -134.02 | 0.856 | 0.38903 | 0.96223 | 2.9813e-05 | -94.898 | -94.46 | -94.913 | -89.504 | -94.797 |
| mos_ff-cap_typ-res_bcs | 0.39557 | 3.0325e-06 | [8, 351] | -113.75 | -109.79 | -95.001 | -116.06 | -117.41 | -126.33 | -127.9 | -147.37 | -134.02 | 0.856 | 0.38903 | 0.96223 | 2.9813e-05 | -94.898 | -94.46 | -94.913 | -89.504 | -94.797 |
| mos_ff-cap_wcs-res_typ | 0.39549 | 7.8627e-07 | [8, 351] | -125.17 | -122.75 | -96.727 | -146.81 | -114.98 | -122.96 | -124.35 | -125.73 | -132.31 | 0.852 | 0.39053 | 0.96241 | 1.3943e-05 | -96.678 | -96.171 | -96.709 | -87.655 | -96.629 |
| mos_ff-cap_wcs-res_wcs | 0.39549 | 7.8627e-07 | [8, 351] | -125.17 | -122.75 | -96.727 | -146.81 | -114.98 | -122.96 | -124.35 | -125.73 | -132.31 | 0.852 | 0.39053 | 0.96241 | 1.3943e-05 | -96.678 | -96.171 | -96.709 | -87.655 | -96.629 |
| mos_ff-cap_wcs-res_bcs | 0.39549 | 7.8627e-07 | [8, 351] | -125.17 | -122.75 | -96.727 | -146.81 | -114.98 | -122.96 | -124.35 | -125.73 | -132.31 | 0.852 | 0.39053 | 0.96241 | 1.3943e-05 | -96.678 | -96.171 | -96.709 | -87.655 | -96.629 |
| mos_ff-cap_bcs-res_typ | 0.39562 | 2.526e-06 | [8, 351] | -115.36 | -116.91 | -95.331 | -117.98 | -120.43 | -120.99 | -118.99 | -129.92 | -138.24 | 0.858 | 0.39157 | 0.96126 | 2.4195e-05 | -95.266 | -94.968 | -95.273 | -92.139 | -95.233 |
| mos_ff-cap_bcs-res_wcs | 0.39562 | 2.526e-06 | [8, 351] | -115.36 | -116.91 | -95.331 | -117.98 | -120.43 | -120.99 | -118.99 | -129.92 | -138.24 | 0.858 | 0.39157 | 0.96126 | 2.4195e-05 | -95.266 | -94.968 | -95.273 | -92.139 | -95.233 |
| mos_ff-cap_bcs-res_bcs | 0.39562 | 2.526e-06 | [8, 351] | -115.36 | -116.91 | -95.331 | -117.98 | -120.43 | -120.99 | -118.99 | -129.92 | -138.24 | 0.858 | 0.39157 | 0.96126 | 2.4195e-05 | -95.266 | -94.968 | -95.273 | -92.139 | -95.233 |
| mos_fs-cap_typ-res_typ | 0.39584 | 1.4007e-06 | [8, 351] | -120.39 | -120.23 | -96.547 | -130.07 | -112.95 | -132.16 | -121.68 | -150.8 | -134.74 | 0.939 | 0.39136 | 0.9625 | 1.9259e-05 | -96.436 | -96.437 | -96.439 | -88.029 | -96.415 |
| mos_fs-cap_typ-res_wcs | 0.39584 | 1.4007e-06 | [8, 351] | -120.39 | -120.23 | -96.547 | -130.07 | -112.95 | -132.16 | -121.68 | -150.8 | -134.74 | 0.939 | 0.39136 | 0.9625 | 1.9259e-05 | -96.436 | -96.437 | -96.439 | -88.029 | -96.415 |
| mos_fs-cap_typ-res_bcs | 0.39584 | 1.4007e-06 | [8, 351] | -120.39 | -120.23 | -96.547 | -130.07 | -112.95 | -132.16 | -121.68 | -150.8 | -134.74 | 0.939 | 0.39136 | 0.9625 | 1.9259e-05 | -96.436 | -96.437 | -96.439 | -88.029 | -96.415 |
| mos_fs-cap_wcs-res_typ | 0.39577 | 1.2294e-06 | [8, 351] | -121.55 | -125.97 | -97.65 | -140.2 | -113.23 | -140.07 | -121.75 | -155.3 | -138.01 | 0.977 | 0.39159 | 0.96162 | 1.6455e-05 | -97.512 | -98.057 | -97.429 | -82.295 | -97.508 |
| mos_fs-cap_wcs-res_wcs | 0.39577 | 1.2294e-06 | [8, 351] | -121.55 | -125.97 | -97.65 | -140.2 | -113.23 | -140.07 | -121.75 | -155.3 | -138.01 | 0.977 | 0.39159 | 0.96162 | 1.6455e-05 | -97.512 | -98.057 | -97.429 | -82.295 | -97.508 |
| mos_fs-cap_wcs-res_bcs | 0.39577 | 1.2294e-06 | [8, 351] | -121.55 | -125.97 | -97.65 | -140.2 | -113.23 | -140.07 | -121.75 | -155.3 | -138.01 | 0.977 | 0.39159 | 0.96162 | 1.6455e-05 | -97.512 | -98.057 | -97.429 | -82.295 | -97.508 |
| mos_fs-cap_bcs-res_typ | 0.39592 | 2.6086e-06 | [8, 351] | -115.02 | -116.35 | -95.719 | -131.03 | -115.17 | -137.32 | -119.47 | -146.28 | -131.06 | 0.977 | 0.39119 | 0.96351 | 4.304e-05 | -95.614 | -95.534 | -95.608 | -81.625 | -95.614 |
| mos_fs-cap_bcs-res_wcs | 0.39592 | 2.6086e-06 | [8, 351] | -115.02 | -116.35 | -95.719 | -131.03 | -115.17 | -137.32 | -119.47 | -146.28 | -131.06 | 0.977 | 0.39119 | 0.96351 | 4.304e-05 | -95.614 | -95.534 | -95.608 | -81.625 | -95.614 |
| mos_fs-cap_bcs-res_bcs | 0.39592 | 2.6086e-06 | [8, 351] | -115.02 | -116.35 | -95.719 | -131.03 | -115.17 | -137.32 | -119.47 | -146.28 | -131.06 | 0.977 | 0.39119 | 0.96351 | 4.304e-05 | -95.614 | -95.534 | -95.608 | -81.625 | -95.614 |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | not run | no layout (block.yaml views: [schematic]) |
| LVS | not run | no layout (block.yaml views: [schematic]) |
| PEX | not run | no layout (block.yaml views: [schematic]) |

