# biquad: datasheet

Written by `python3 -m oxstep datasheet --block biquad --form short` from `blocks/biquad/datasheet.yaml` (limits, benches, derivations) and the results under `build/biquad/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block biquad --form short` |
| corner set | short (3 corners) |
| git commit | 044f080fa7cab03afbca7467fb740e1fa5eed747-dirty |
| date | 2026-12-18 09:01 UTC |
| figure check | PASS (not a sign-off: see scope) |
| scope | schematic only (block.yaml views): the layout, DRC, LVS, extraction and the extracted figures are not built |
| results, schematic | `python3 -m oxstep sim --block biquad --form short --jobs 6`, form short, commit 044f080fa7cab03afbca7467fb740e1fa5eed747, date 2026-12-18 08:32 UTC, netlist build/biquad/biquad.spice, benches clocks, powerup, thd |
| results, extracted | not run: no extracted netlist (block.yaml views: [schematic]) |

## Conditions

| condition | value |
|---|---|
| vdd_v | 1.2 |
| temp_c | 27 |
| fclk_hz | 1600000.0 |
| f0_hz | 100000.0 |
| vref_v | 0.10024397916281926 |
| k0 | 3.9902645858691232 |
| ibias_ua | 10.0 |
| corners | all 45 (form full); CI: the three of form short |
| netlist | schematic only (no layout yet) |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | verdict |
|---|---|---|---|---|---|---|---|
| thd_db | THD over harmonics 2 to 8 of the coherent FFT of the differential output sampled once per clock at the end of phase 1, 16 output periods, Vref = 0.4 V / k0 | <= -50 dB | thd | the same samples fitted by least squares (DC and harmonics 1 to 8, no FFT; oxstep.tone.lsq_harmonics), THD from the fitted amplitudes | abs(value - x) <= 0.828 dB | high -86.032 at mos_ss-cap_wcs-res_wcs | pass |
| amplitude_v | peak amplitude of the fundamental (differential), measured as for R1, at Vref = 0.4 V / k0 (R2 at one of its four settings) | 0.388 .. 0.412 V | thd | the least-squares fit's fundamental on the same samples | 0.999 <= value/x <= 1.001 | low 0.39568 at mos_ff-cap_bcs-res_bcs; high 0.39586 at mos_ss-cap_wcs-res_wcs | pass |
| sfdr_db | the fundamental over the largest other component below fclk/2 (DC and the Nyquist bin excluded) | reported (no limit) | thd | a direct sum over every bin below fclk/2 (each bin correlated term by term, no FFT; figures.sfdr_direct_db): the fundamental over the largest | abs(value - x) <= 0.828 dB | range 84.121 at mos_tt-cap_typ-res_typ .. 84.44 at mos_ss-cap_wcs-res_wcs | reported |
| image15_dbc | the hold's image at 15 f0 on the continuous output (ideal hold: -23.52 dBc) | reported (no limit) | thd | direct correlation of the output with exp(-j 2 pi 15 f0 t) on the simulator's own time points (trapezoidal), against the fundamental's | abs(value - x) <= 0.5 dB | range -25.082 at mos_ss-cap_wcs-res_wcs .. -24.183 at mos_ff-cap_bcs-res_bcs | reported |
| image17_dbc | the hold's image at 17 f0 on the continuous output (ideal hold: -24.61 dBc) | reported (no limit) | thd | as image15_dbc at 17 f0 | abs(value - x) <= 0.5 dB | range -23.961 at mos_ff-cap_bcs-res_bcs .. -23.729 at mos_ss-cap_wcs-res_wcs | reported |
| supply_current_ua | average current from the 1.2 V supply over the window's 16 output periods while generating the R1 tone (both OTAs with their bench bias, drivers and switches) | <= 360 uA | thd | clocks bench: the static current with phase 1 held (another run), plus the drivers' estimate (sizing.dynamic_supply_ua: every gate charged once per clock) | 0.95 <= value/x <= 1.05 | high 171.72 at mos_ff-cap_bcs-res_bcs | pass |
| nonoverlap_ns | smallest gap, over the window's clocks, from phi1d falling to phi2 rising and from phi2d falling to phi1 rising, each at 20% of VDD | >= 0.5 ns | thd | clocks bench: gear integration at a 2 ns step cap, gaps timed by ngspice's meas on clocks 5 and 6 | abs(value - x) <= 0.3 ns | low 0.64418 at mos_ff-cap_bcs-res_bcs | pass |
| powerup_drift_mv | power-up from the all-zero state (supply ramp 0 to 1.2 V in 5 us, then 160 clocks): the largest change of any analog node of B3 (capacitor plates, virtual grounds, outputs) and of any node of its OTAs over the last output period, at the same instant of phase 1 | <= 1 mV | powerup | the same nodes read by ngspice's meas at the two instants (route 1) against Python on ngspice's linearised grid (route 2) | abs(value - x) <= 0.05 mV | not run | not judged in this form (full form only) |
| h2_dbc | harmonic 2 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -104.92 at mos_ss-cap_wcs-res_wcs .. -100.4 at mos_ff-cap_bcs-res_bcs | reported |
| h3_dbc | harmonic 3 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -97.126 at mos_tt-cap_typ-res_typ .. -92.404 at mos_ss-cap_wcs-res_wcs | reported |
| h4_dbc | harmonic 4 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -109.93 at mos_ff-cap_bcs-res_bcs .. -98.55 at mos_ss-cap_wcs-res_wcs | reported |
| h5_dbc | harmonic 5 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -105.19 at mos_ff-cap_bcs-res_bcs .. -88.772 at mos_ss-cap_wcs-res_wcs | reported |
| h6_dbc | harmonic 6 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -115.11 at mos_ff-cap_bcs-res_bcs .. -96.191 at mos_ss-cap_wcs-res_wcs | reported |
| h7_dbc | harmonic 7 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -107.77 at mos_ff-cap_bcs-res_bcs .. -97.962 at mos_ss-cap_wcs-res_wcs | reported |
| h8_dbc | harmonic 8 against the fundamental (coherent FFT) | reported (no limit) | thd | the least-squares fit's harmonic on the same samples | abs(value - x) <= 0.828 dB | range -133.5 at mos_ff-cap_bcs-res_bcs .. -107.04 at mos_ss-cap_wcs-res_wcs | reported |

## Stretch rows

The specification's stretch figures: printed, gating nothing.

| id | figure | limit | worst | verdict |
|---|---|---|---|---|
| S1 | thd_db | <= -60 dB | -86.032 at schematic:mos_ss-cap_wcs-res_wcs | met |
| S2 | sfdr_db | >= 62 dB | 84.121 at schematic:mos_tt-cap_typ-res_typ | met |

## Derivation of the limits

### thd_db

R1: at most -50 dB

### amplitude_v

R2: within 3% of k0 Vref = 0.4 V (k0 = 3.990265 from the drawn ratios, never fitted)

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

k0 = 2 |V2/u(f0)| times the fundamental of the drawn step sequence = 3.990265 (2: each branch's bottom plate goes from one reference to the other); Vref = 0.4 V / k0 = 100.244 mV.

### switch_scheme

Bottom-plate sampling with delayed phases: the switch on the virtual-ground side (phi1, phi2) opens before the one on the driven side (phi1d, phi2d), so the charge that stays is the top-plate switch's, taken at vcm or the virtual ground and the same each clock. Transmission gates everywhere (every node sits near mid-supply, where either device alone is weak). Distortion budget (shares of R1's harmonic amplitude, as powers; R1 -50 dB): capacitor mismatch (array weights) -60.0 dBc (estimate -87.2 dBc); charge injection -57.0 dBc (estimate -94.3 dBc); clock feedthrough -60.0 dBc; switch on-resistance -60.0 dBc (estimate -240.0 dBc); OTA settling and slewing -55.2 dBc; OTA nonlinearity -54.0 dBc. Charge injection: only the virtual ground's excursion (output over the OTA's 60 dB) makes it signal-dependent. Clock feedthrough: the gate overlap's charge is the same each clock and the same on both sides (an offset, no harmonic). On-resistance: 4.1 kOhm with the largest switched capacitor gives tau = 1.71 ns against a 281 ns phase. Settling, slewing and the OTAs' nonlinearity are left to the OTA's budget (blocks/ota/datasheet.yaml) and measured by the THD bench.

### phases

Phases from the master clock: cross-coupled NOR gates, each phase delayed through two long-channel inverters to its d-phase, and the other NOR fed from the d-phase through two more, so phi2 rises only after phi1d has fallen (and back). B4 is clocked by phase 1 (pin seqclk), so a select never changes between a branch's sample and its transfer.

### bench

thd: a start from listed initial conditions (the ideal steady state after step 15 on both integrators, virtual grounds at vcm, each CMFB node at 0.3 V), phase 1 held 2 us; the window opens after 77 clocks (a residual of 1% decays below 0.001 of the fundamental at the pole radius 0.96244 per clock, plus one period to measure it) and the run fails unless the measured period-to-period residual over the window is below 0.001. Each OTA's bias: an ideal 10 uA source with 1 pF on the pin.

## Values per corner: schematic

| corner | thd_db | amplitude_v | sfdr_db | image15_dbc | image17_dbc | supply_current_ua | nonoverlap_ns | powerup_drift_mv | h2_dbc | h3_dbc | h4_dbc | h5_dbc | h6_dbc | h7_dbc | h8_dbc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | <= -50 dB | 0.388 .. 0.412 V | reported (no limit) | reported (no limit) | reported (no limit) | <= 360 uA | >= 0.5 ns | <= 1 mV | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) | reported (no limit) |
| mos_tt-cap_typ-res_typ | -93.126 (x-check -93.126, agrees) | 0.39571 (x-check 0.39571, agrees) | 84.121 (x-check 84.121, agrees) | -24.412 (x-check -24.337, agrees) | -23.85 (x-check -23.953, agrees) | 166.31 (x-check 166.51, agrees) | 0.80257 (x-check 0.961, agrees) | full form only | -103.03 (x-check -103.03, agrees) | -97.126 (x-check -97.126, agrees) | -100.84 (x-check -100.84, agrees) | -104.49 (x-check -104.49, agrees) | -99.95 (x-check -99.95, agrees) | -106.65 (x-check -106.65, agrees) | -116.23 (x-check -116.23, agrees) |
| mos_ss-cap_wcs-res_wcs | -86.032 (x-check -86.032, agrees) | 0.39586 (x-check 0.39586, agrees) | 84.44 (x-check 84.44, agrees) | -25.082 (x-check -24.974, agrees) | -23.729 (x-check -23.857, agrees) | 161.05 (x-check 161.42, agrees) | 0.85393 (x-check 1.062, agrees) | full form only | -104.92 (x-check -104.92, agrees) | -92.404 (x-check -92.404, agrees) | -98.55 (x-check -98.55, agrees) | -88.772 (x-check -88.772, agrees) | -96.191 (x-check -96.191, agrees) | -97.962 (x-check -97.962, agrees) | -107.04 (x-check -107.04, agrees) |
| mos_ff-cap_bcs-res_bcs | -93.639 (x-check -93.639, agrees) | 0.39568 (x-check 0.39568, agrees) | 84.226 (x-check 84.226, agrees) | -24.183 (x-check -24.133, agrees) | -23.961 (x-check -24.027, agrees) | 171.72 (x-check 171.7, agrees) | 0.64418 (x-check 0.837, agrees) | full form only | -100.4 (x-check -100.4, agrees) | -95.509 (x-check -95.509, agrees) | -109.93 (x-check -109.93, agrees) | -105.19 (x-check -105.19, agrees) | -115.11 (x-check -115.11, agrees) | -107.77 (x-check -107.77, agrees) | -133.5 (x-check -133.5, agrees) |
| worst | high -86.032 at mos_ss-cap_wcs-res_wcs | low 0.39568 at mos_ff-cap_bcs-res_bcs; high 0.39586 at mos_ss-cap_wcs-res_wcs | range 84.121 at mos_tt-cap_typ-res_typ .. 84.44 at mos_ss-cap_wcs-res_wcs | range -25.082 at mos_ss-cap_wcs-res_wcs .. -24.183 at mos_ff-cap_bcs-res_bcs | range -23.961 at mos_ff-cap_bcs-res_bcs .. -23.729 at mos_ss-cap_wcs-res_wcs | high 171.72 at mos_ff-cap_bcs-res_bcs | low 0.64418 at mos_ff-cap_bcs-res_bcs | not run | range -104.92 at mos_ss-cap_wcs-res_wcs .. -100.4 at mos_ff-cap_bcs-res_bcs | range -97.126 at mos_tt-cap_typ-res_typ .. -92.404 at mos_ss-cap_wcs-res_wcs | range -109.93 at mos_ff-cap_bcs-res_bcs .. -98.55 at mos_ss-cap_wcs-res_wcs | range -105.19 at mos_ff-cap_bcs-res_bcs .. -88.772 at mos_ss-cap_wcs-res_wcs | range -115.11 at mos_ff-cap_bcs-res_bcs .. -96.191 at mos_ss-cap_wcs-res_wcs | range -107.77 at mos_ff-cap_bcs-res_bcs .. -97.962 at mos_ss-cap_wcs-res_wcs | range -133.5 at mos_ff-cap_bcs-res_bcs .. -107.04 at mos_ss-cap_wcs-res_wcs |

## Values per corner: extracted

not run: no extracted netlist (block.yaml views: [schematic])

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | not run | no layout (block.yaml views: [schematic]) |
| LVS | not run | no layout (block.yaml views: [schematic]) |
| PEX | not run | no layout (block.yaml views: [schematic]) |

