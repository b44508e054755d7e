# biquad: datasheet

Written by `python3 -m oxstep datasheet --block biquad --form short` from `blocks/biquad/datasheet.yaml` (limits, benches, derivations) and the results under `build/biquad/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block biquad --form short` |
| corner set | short (3 corners) |
| git commit | ff7142dbf9f15fbb78967152f0730e000aec4397-dirty |
| date | 2026-12-18 20:46 UTC |
| figure check | PASS on the judged figures; not judged: powerup_drift_mv (not a sign-off: see scope) |
| scope | the layout's gates and the schematic figures (block.yaml views: [schematic, layout]): the extracted figures are not run |
| results, schematic | `python3 -m oxstep sim --block biquad --form short --jobs 3`, form short, commit de064e6082a2e9e63ed962899e46699a4e8f7e25-dirty, date 2026-12-18 20:37 UTC, netlist build/biquad/biquad.spice, benches clocks, powerup, thd |
| results, extracted | not run: no extracted netlist (block.yaml views: [schematic, layout]) |

## Conditions

| condition | value |
|---|---|
| vdd_v | 1.2 |
| temp_c | 27 |
| fclk_hz | 1600000.0 |
| f0_hz | 100000.0 |
| vref_v | 0.10134068747981421 |
| k0 | 3.947081966260343 |
| vref_settings_v | [0.025335172, 0.050670344, 0.076005516, 0.101340687] |
| ibias_ua | 10.0 |
| corners | all 45 (form full); CI: the three of form short |
| forms | {'full': {'window_periods': 16, 'settle_clocks': 92, 'settle_resolution': 0.0001}, 'short': {'window_periods': 4, 'settle_clocks': 65, 'settle_resolution': 0.0003}} |
| netlist | schematic only (no layout yet) |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | verdict |
|---|---|---|---|---|---|---|---|
| thd_db | THD over harmonics 2 to 8 of the coherent FFT of the differential output sampled once per clock at the end of phase 1, over the form's window (full: 16 output periods, the specification's R1; short: 4), Vref = 0.4 V / k0 | <= -50 dB | thd | THD of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | high -73.313 at mos_ss-cap_wcs-res_wcs | pass |
| amplitude_v | peak amplitude of the fundamental (differential), measured as for R1, at Vref = 0.4 V / k0 (R2 at the last of its four settings) | 0.388 .. 0.412 V | thd | the fundamental of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | 0.999 <= value/x <= 1.001 | low 0.39571 at mos_ff-cap_bcs-res_bcs; high 0.39603 at mos_ss-cap_wcs-res_wcs | pass |
| sfdr_db | the fundamental over the largest other component below fclk/2 (DC and the Nyquist bin excluded) | reported (no limit) | thd | the same reading of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range 76.361 at mos_ff-cap_bcs-res_bcs .. 76.453 at mos_ss-cap_wcs-res_wcs | reported |
| image15_dbc | the hold's image at 15 f0 on the continuous output (ideal hold: -23.52 dBc) | reported (no limit) | thd | direct correlation of the output with exp(-j 2 pi 15 f0 t) on the simulator's own time points (trapezoidal), against the fundamental's | abs(value - x) <= 0.5 dB | range -25.015 at mos_ss-cap_wcs-res_wcs .. -24.144 at mos_ff-cap_bcs-res_bcs | reported |
| image17_dbc | the hold's image at 17 f0 on the continuous output (ideal hold: -24.61 dBc) | reported (no limit) | thd | as image15_dbc at 17 f0 | abs(value - x) <= 0.5 dB | range -24.006 at mos_ff-cap_bcs-res_bcs .. -23.828 at mos_ss-cap_wcs-res_wcs | reported |
| supply_current_ua | average current from the 1.2 V supply over the window's output periods while generating the R1 tone (both OTAs with their bench bias, drivers and switches) | <= 360 uA | thd | clocks bench: the static current with phase 1 held (another run), plus the drivers' estimate (sizing.dynamic_supply_ua: every gate charged once per clock) | 0.95 <= value/x <= 1.05 | high 171.73 at mos_ff-cap_bcs-res_bcs | pass |
| nonoverlap_ns | smallest gap from phi1d falling to phi2 rising and from phi2d falling to phi1 rising, each at 20% of VDD, over one output period of clocks (every step of the sequence, both signs) from clock 5 | >= 0.5 ns | clocks | thd bench (another run: trapezoidal at the tone's step cap): over the window's clocks the median gap of each pair, the smaller of the two | abs(value - x) <= 0.3 ns | low 0.83503 at mos_ff-cap_bcs-res_bcs | pass |
| powerup_drift_mv | power-up from the all-zero state (supply ramp 0 to 1.2 V in 5 us, then 160 clocks): the largest change of any analog node of B3 (capacitor plates, virtual grounds, outputs) and of any node of its OTAs over the last output period, at the same instant of phase 1 | <= 1 mV | powerup | the same nodes read by ngspice's meas at the two instants (route 1) against Python on ngspice's linearised grid (route 2) | abs(value - x) <= 0.05 mV | not run | not judged in this form (full form only) |
| h2_dbc | harmonic 2 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -117.35 at mos_tt-cap_typ-res_typ .. -99.427 at mos_ff-cap_bcs-res_bcs | reported |
| h3_dbc | harmonic 3 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -88.617 at mos_ff-cap_bcs-res_bcs .. -85.21 at mos_ss-cap_wcs-res_wcs | reported |
| h4_dbc | harmonic 4 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -122.72 at mos_tt-cap_typ-res_typ .. -110.05 at mos_ss-cap_wcs-res_wcs | reported |
| h5_dbc | harmonic 5 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -76.453 at mos_ss-cap_wcs-res_wcs .. -76.361 at mos_ff-cap_bcs-res_bcs | reported |
| h6_dbc | harmonic 6 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -122.72 at mos_tt-cap_typ-res_typ .. -112.77 at mos_ff-cap_bcs-res_bcs | reported |
| h7_dbc | harmonic 7 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -76.832 at mos_ff-cap_bcs-res_bcs .. -76.78 at mos_tt-cap_typ-res_typ | reported |
| h8_dbc | harmonic 8 against the fundamental (coherent FFT; the resolution floor where it is below it) | reported (no limit) | thd | the harmonic of the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on the samples from the 24th to the window's end (not whole periods, the residual transient included), the fitted model continued over the window | abs(value - x) <= 0.828 dB | range -122.72 at mos_tt-cap_typ-res_typ .. -113.36 at mos_ss-cap_wcs-res_wcs | reported |

## Stretch rows

The specification's stretch figures: printed, gating nothing.

| id | figure | limit | worst | verdict |
|---|---|---|---|---|
| S1 | thd_db | <= -60 dB | -73.313 at schematic:mos_ss-cap_wcs-res_wcs | met |
| S2 | sfdr_db | >= 62 dB | 76.361 at schematic:mos_ff-cap_bcs-res_bcs | met |

## Derivation of the limits

### thd_db

R1: at most -50 dB

### amplitude_v

R2: within 3% of k0 Vref = 0.4 V (k0 = 3.947082 from the design's ideal ratios and step weights, never from the drawn cells, never fitted)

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

kT/C: every switched capacitor leaves 2 kT C of charge noise per clock at its integrator's input; through the filter's noise gains the output noise is 320 uV rms (both sides), -80.0 dBc in one bin of the 16-period FFT, against the budget -80 dBc (the A2 threshold): the reference unit (ratio 1) is 78.9 fF typical (a 7.2 um square; kit model 1.5 fF/um2 + 0.04 fF/um). One cell for the whole array (specification L2): CJ4 is N4 cells and CJk round(N4 sin(k pi/8)); N4 = 11 is the smallest count whose weight rounding alone leaves THD at or below -70 dB (difference equations, ideal OTA: -73.5 dB); the filter's counts are the whole numbers within 2 of the scaled ratios times m = 5.5 cells per unit that put the pole pair nearest the design's (radius 0.96128 against 0.96244, angle 0.39086 against 0.39093 rad per clock). Counts per side: CA 28, CB 73, CC 31, CD 75, CF 6, CJ1 4, CJ2 8, CJ3 10, CJ4 11. The cell: 3.04 um square, 14.35 fF typical (kT/C with the drawn counts: -80.09 dBc per bin). Matching: with the kit's mismatch model (1 %/sqrt(area) per device) the 99.9th percentile of THD over 400 draws of the branch weights (seed 7) is -86.9 dB, against -70 dB. The array (oxstep.caparray): 146 dummy cells (the ring and fillers), both plates on vss.

### k0

k0 = 2 |V2/u(f0)| times the fundamental of the step sequence, both from the design's counts = 3.947082 (2: each branch's bottom plate goes from one reference to the other). The drawn cells give 3.947082 (+0.0000 %): reported, never the target, so that a drawn ratio off its design value moves the amplitude against R2. Vref settings (R2: a quarter of R1's level up to R1's), fixed voltages computed once from k0: 25.3352, 50.6703, 76.0055, 101.3407 mV; R1's Vref = 0.4 V / k0 is the last.

### switch_scheme

Bottom-plate sampling with delayed phases: the switch on the virtual-ground side (phi1, phi2) opens before the one on the driven side (phi1d, phi2d), so the charge that stays is the top-plate switch's, taken at vcm or the virtual ground and the same each clock. Transmission gates everywhere (every node sits near mid-supply, where either device alone is weak). Distortion budget (shares of R1's harmonic amplitude, as powers; R1 -50 dB): capacitor mismatch (array weights) -60.0 dBc (estimate -86.9 dBc); charge injection -57.0 dBc (estimate -96.0 dBc); clock feedthrough -60.0 dBc; switch on-resistance -60.0 dBc (estimate -240.0 dBc); OTA settling and slewing -55.2 dBc; OTA nonlinearity -54.0 dBc. Charge injection: only the virtual ground's excursion (output over the OTA's 61.6 dB) makes it signal-dependent. Clock feedthrough: the gate overlap's charge is the same each clock and the same on both sides (an offset, no harmonic). On-resistance: 4.1 kOhm with the largest switched capacitor gives tau = 1.81 ns against a 281 ns phase. Settling, slewing and the OTAs' nonlinearity are left to the OTA's budget (blocks/ota/datasheet.yaml) and measured by the THD bench.

### phases

Phases from the master clock: cross-coupled NOR gates, each phase delayed through two long-channel inverters to its d-phase, and the other NOR fed from the d-phase through two more, so phi2 rises only after phi1d has fallen (and back). B4 is clocked by phase 1 (pin seqclk), so a select never changes between a branch's sample and its transfer.

### bench

thd: a start from listed initial conditions (the periodic steady state after step 15 of the drawn-ratio equations with each OTA's finite gain, 62.8 dB, and 50 fF at each virtual ground; virtual grounds at vcm, each CMFB node at 0.3 V), phase 1 held 2 us. The start is within 0.002 of the tone of the steady state; at the pole radius 0.96128 per clock the window opens after 92 clocks in the full form (below 0.0001, plus one period to measure it; window 16 periods) and after 65 clocks in the short form (below 0.0003, plus one period to measure it; window 4 periods). The run fails unless the measured period-to-period residual over the window is below the form's resolution. Each OTA's bias: an ideal 10 uA source with 1 pF on the pin.

## Values per corner: schematic

| corner | thd_db | amplitude_v | sfdr_db | image15_dbc | image17_dbc | supply_current_ua | nonoverlap_ns | powerup_drift_mv | h2_dbc | h3_dbc | h4_dbc | h5_dbc | h6_dbc | h7_dbc | h8_dbc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | <= -50 dB | 0.388 .. 0.412 V | reported (no limit) | reported (no limit) | reported (no limit) | <= 360 uA | >= 0.5 ns | <= 1 mV | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) |
| mos_tt-cap_typ-res_typ | -73.399 (x-check -73.4, agrees) | 0.39579 (x-check 0.39579, agrees) | 76.37 (x-check 76.372, agrees) | -24.368 (x-check -24.275, agrees) | -23.909 (x-check -23.997, agrees) | 166.32 (x-check 166.51, agrees) | 0.95636 (x-check 0.91042, agrees) | full form only | -117.35 (x-check -117.56, agrees) | -87.789 (x-check -87.777, agrees) | -122.72 (x-check -122.72, agrees) | -76.37 (x-check -76.372, agrees) | -122.72 (x-check -122.72, agrees) | -76.78 (x-check -76.781, agrees) | -122.72 (x-check -122.72, agrees) |
| mos_ss-cap_wcs-res_wcs | -73.313 (x-check -73.318, agrees) | 0.39603 (x-check 0.39603, agrees) | 76.453 (x-check 76.463, agrees) | -25.015 (x-check -24.899, agrees) | -23.828 (x-check -23.951, agrees) | 161.05 (x-check 161.43, agrees) | 1.0182 (x-check 0.85491, agrees) | full form only | -104.4 (x-check -104.74, agrees) | -85.21 (x-check -85.187, agrees) | -110.05 (x-check -110.43, agrees) | -76.453 (x-check -76.463, agrees) | -113.36 (x-check -113.36, agrees) | -76.789 (x-check -76.793, agrees) | -113.36 (x-check -113.36, agrees) |
| mos_ff-cap_bcs-res_bcs | -73.434 (x-check -73.432, agrees) | 0.39571 (x-check 0.39571, agrees) | 76.361 (x-check 76.356, agrees) | -24.144 (x-check -24.08, agrees) | -24.006 (x-check -24.048, agrees) | 171.73 (x-check 171.7, agrees) | 0.83503 (x-check 0.74132, agrees) | full form only | -99.427 (x-check -99.456, agrees) | -88.617 (x-check -88.639, agrees) | -117.75 (x-check -117.91, agrees) | -76.361 (x-check -76.356, agrees) | -112.77 (x-check -112.56, agrees) | -76.832 (x-check -76.83, agrees) | -118.14 (x-check -118.14, agrees) |
| worst | high -73.313 at mos_ss-cap_wcs-res_wcs | low 0.39571 at mos_ff-cap_bcs-res_bcs; high 0.39603 at mos_ss-cap_wcs-res_wcs | range 76.361 at mos_ff-cap_bcs-res_bcs .. 76.453 at mos_ss-cap_wcs-res_wcs | range -25.015 at mos_ss-cap_wcs-res_wcs .. -24.144 at mos_ff-cap_bcs-res_bcs | range -24.006 at mos_ff-cap_bcs-res_bcs .. -23.828 at mos_ss-cap_wcs-res_wcs | high 171.73 at mos_ff-cap_bcs-res_bcs | low 0.83503 at mos_ff-cap_bcs-res_bcs | not run | range -117.35 at mos_tt-cap_typ-res_typ .. -99.427 at mos_ff-cap_bcs-res_bcs | range -88.617 at mos_ff-cap_bcs-res_bcs .. -85.21 at mos_ss-cap_wcs-res_wcs | range -122.72 at mos_tt-cap_typ-res_typ .. -110.05 at mos_ss-cap_wcs-res_wcs | range -76.453 at mos_ss-cap_wcs-res_wcs .. -76.361 at mos_ff-cap_bcs-res_bcs | range -122.72 at mos_tt-cap_typ-res_typ .. -112.77 at mos_ff-cap_bcs-res_bcs | range -76.832 at mos_ff-cap_bcs-res_bcs .. -76.78 at mos_tt-cap_typ-res_typ | range -122.72 at mos_tt-cap_typ-res_typ .. -113.36 at mos_ss-cap_wcs-res_wcs |

## Values per corner: extracted

not run: no extracted netlist (block.yaml views: [schematic, layout])

## Reported beside the figures: schematic

Values the benches report beside the figures (never judged).

| corner | amplitude_steady_v | fit_residual_rms_v | fit_samples | floor_dbc | h_steady_dbc.2 | h_steady_dbc.3 | h_steady_dbc.4 | h_steady_dbc.5 | h_steady_dbc.6 | h_steady_dbc.7 | h_steady_dbc.8 | leakage_dbc | nonoverlap_meas_clocks_5_6_ns | pole_angle | pole_radius | settle_residual | thd_by_sample_before_ns.10.0 | thd_by_sample_before_ns.100.0 | thd_by_sample_before_ns.20.0 | thd_by_sample_before_ns.200.0 | thd_steady_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt-cap_typ-res_typ | 0.39579 | 4.0475e-07 | [24, 129] | -122.72 | -117.94 | -87.826 | -132.39 | -76.338 | -149.36 | -76.766 | -163.25 | -114.49 | 0.959 | 0.38939 | 0.96159 | 4.0748e-05 | -73.399 | -73.399 | -73.399 | -73.002 | -73.378 |
| mos_ss-cap_wcs-res_wcs | 0.39603 | 1.2845e-06 | [24, 129] | -113.36 | -111.88 | -85.143 | -118.34 | -76.377 | -119.45 | -76.755 | -125.48 | -107.37 | 1.039 | 0.38979 | 0.96055 | 8.3847e-05 | -73.313 | -73.295 | -73.316 | -70.192 | -73.26 |
| mos_ff-cap_bcs-res_bcs | 0.39571 | 7.4504e-07 | [24, 129] | -118.14 | -101.38 | -88.687 | -120.1 | -76.316 | -111.14 | -76.813 | -122.96 | -112.37 | 0.851 | 0.39253 | 0.96043 | 5.6663e-05 | -73.434 | -73.441 | -73.433 | -73.127 | -73.408 |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |
| CAPGATE | pass | capacitor array: unit cells as the table, common centroid, dummy ring, mirrored |

## Layout

Bounding box 436.06 x 216.80 um = 0.0945 mm2 (layout.json of `python3 -m oxstep layout --block biquad`, read when this datasheet was written at ff7142dbf9f15fbb78967152f0730e000aec4397-dirty); the specification's R6 bounds the whole subsystem's top-level bounding box at 0.06 mm2: this block alone is 158 % of it.

Capacitor array (oxstep.capgate, pass): 22 x 29 places at 6985.0 x 4480.0 nm, 146 dummies; each group's centroid against the array's centre in grid units of 5 nm:

| group | cells | dx | dy | tolerance x | tolerance y | verdict |
|---|---|---|---|---|---|---|
| CAP | 28 | 0.0 | 0.0 | 1 | 1 | pass |
| CBP | 73 | -47.842 | 0.0 | 139 | 1 | pass |
| CCP | 31 | -67.597 | 0.0 | 139 | 1 | pass |
| CDP | 75 | -65.193 | 0.0 | 139 | 1 | pass |
| CFP | 6 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ1P | 4 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ2P | 8 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ3P | 10 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ4P | 11 | -63.5 | 0.0 | 139 | 1 | pass |
| CAN | 28 | 0.0 | 0.0 | 1 | 1 | pass |
| CBN | 73 | 47.842 | 0.0 | 139 | 1 | pass |
| CCN | 31 | 67.597 | 0.0 | 139 | 1 | pass |
| CDN | 75 | 65.193 | 0.0 | 139 | 1 | pass |
| CFN | 6 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ1N | 4 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ2N | 8 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ3N | 10 | 0.0 | 0.0 | 1 | 1 | pass |
| CJ4N | 11 | 63.5 | 0.0 | 139 | 1 | pass |

![biquad layout](biquad_layout.png)

