# iref: datasheet

Written by `python3 -m oxstep datasheet --block iref --form full` from `blocks/iref/datasheet.yaml` (limits, benches, derivations) and the results under `build/iref/`. Do not edit by hand.

## Run

| item | value |
|---|---|
| command | `python3 -m oxstep datasheet --block iref --form full` |
| corner set | full (45 corners) |
| git commit | 22424feb0352a71171d1cc04a0d009ced8337b5a-dirty |
| date | 2026-12-18 16:13 UTC |
| figure check | PASS |
| results, schematic | `python3 -m oxstep sim --block iref --form full --jobs 2`, form full, commit 22424feb0352a71171d1cc04a0d009ced8337b5a, date 2026-12-18 14:58 UTC, netlist build/iref/iref.spice, benches compliance, compliance_tran, linesweep, r3, r4_ramp1, r4_ramp10, r4x_ramp1, r4x_ramp10, zero_state |
| results, extracted | `python3 -m oxstep pexsim --block iref --form full --jobs 2`, form full, commit 22424feb0352a71171d1cc04a0d009ced8337b5a, date 2026-12-18 15:01 UTC, netlist build/iref/pex/iref_pex.spice, benches compliance, compliance_tran, linesweep, r3, r4_ramp1, r4_ramp10, r4x_ramp1, r4x_ramp10, zero_state |

## Conditions

| condition | value |
|---|---|
| vdd_v | 1.2 |
| temp_c | 27 |
| supplies_v | [1.08, 1.2, 1.32] |
| ramps_us | [1, 10] |
| corners | all 45 of cornerMOSlv x cornerCAP x cornerRES (form full); CI: the three of form short |
| load | each output into a diode-connected sg13_lv_nmos 6/1 um (the OTA's ibias diode MB1) |

## Figures

worst: the lowest value for a min limit, the highest for a max limit, both for a two-sided limit, over the corners run.

| id | figure | limit | bench | cross-check | agreement | worst, schematic | worst, extracted | verdict |
|---|---|---|---|---|---|---|---|---|
| iout1_ua_1v08 | current of output iout1 into its load at 1.08 V supply | 8.50042 .. 11.5006 uA | r3 | the loop equation solved on the corner's MOS table and the corner's rppd sheet resistance (sizing.predicted_current_ua; no bench run read), times the output ratio | 0.96 <= value/x <= 1.04 | low 9.0035 at mos_ss-cap_typ-res_wcs; high 11.262 at mos_ff-cap_typ-res_bcs | low 8.9841 at mos_ss-cap_typ-res_wcs; high 11.233 at mos_ff-cap_typ-res_bcs | pass |
| iout1_ua_1v2 | current of output iout1 into its load at 1.2 V supply | 8.50042 .. 11.5006 uA | r3 | the loop equation solved on the corner's MOS table and the corner's rppd sheet resistance (sizing.predicted_current_ua; no bench run read), times the output ratio | 0.96 <= value/x <= 1.04 | low 9.0276 at mos_ss-cap_typ-res_wcs; high 11.286 at mos_ff-cap_typ-res_bcs | low 9.0078 at mos_ss-cap_typ-res_wcs; high 11.256 at mos_ff-cap_typ-res_bcs | pass |
| iout1_ua_1v32 | current of output iout1 into its load at 1.32 V supply | 8.50042 .. 11.5006 uA | r3 | the loop equation solved on the corner's MOS table and the corner's rppd sheet resistance (sizing.predicted_current_ua; no bench run read), times the output ratio | 0.96 <= value/x <= 1.04 | low 9.0481 at mos_ss-cap_typ-res_wcs; high 11.307 at mos_ff-cap_typ-res_bcs | low 9.0279 at mos_ss-cap_typ-res_wcs; high 11.277 at mos_ff-cap_typ-res_bcs | pass |
| iout2_ua_1v08 | current of output iout2 into its load at 1.08 V supply | 8.50042 .. 11.5006 uA | r3 | the loop equation solved on the corner's MOS table and the corner's rppd sheet resistance (sizing.predicted_current_ua; no bench run read), times the output ratio | 0.96 <= value/x <= 1.04 | low 9.0035 at mos_ss-cap_typ-res_wcs; high 11.262 at mos_ff-cap_typ-res_bcs | low 8.9646 at mos_ss-cap_typ-res_wcs; high 11.205 at mos_ff-cap_typ-res_bcs | pass |
| iout2_ua_1v2 | current of output iout2 into its load at 1.2 V supply | 8.50042 .. 11.5006 uA | r3 | the loop equation solved on the corner's MOS table and the corner's rppd sheet resistance (sizing.predicted_current_ua; no bench run read), times the output ratio | 0.96 <= value/x <= 1.04 | low 9.0276 at mos_ss-cap_typ-res_wcs; high 11.286 at mos_ff-cap_typ-res_bcs | low 8.9882 at mos_ss-cap_typ-res_wcs; high 11.228 at mos_ff-cap_typ-res_bcs | pass |
| iout2_ua_1v32 | current of output iout2 into its load at 1.32 V supply | 8.50042 .. 11.5006 uA | r3 | the loop equation solved on the corner's MOS table and the corner's rppd sheet resistance (sizing.predicted_current_ua; no bench run read), times the output ratio | 0.96 <= value/x <= 1.04 | low 9.0481 at mos_ss-cap_typ-res_wcs; high 11.307 at mos_ff-cap_typ-res_bcs | low 9.0082 at mos_ss-cap_typ-res_wcs; high 11.249 at mos_ff-cap_typ-res_bcs | pass |
| startup_us_ramp1us | time from the start of a 1 us supply ramp (0 to 1.2 V, every node at 0 V) until every output enters and stays within +-5% of its final value; a reference that never settles, or whose final current lies outside R3's band (stuck at zero or elsewhere), gives the whole simulated time | <= 21 us | r4_ramp1 | r4x_ramp1: the same ramp integrated by the trapezoidal rule at half the step, each output's last crossing of the band's edges found by ngspice's meas (another integrator and another measuring code; the same circuit) | 0.9 <= value/x <= 1.1 | high 1.215 at mos_ss-cap_typ-res_wcs | high 1.355 at mos_ss-cap_typ-res_wcs | pass |
| startup_us_ramp10us | time from the start of a 10 us supply ramp (0 to 1.2 V, every node at 0 V) until every output enters and stays within +-5% of its final value; a reference that never settles, or whose final current lies outside R3's band (stuck at zero or elsewhere), gives the whole simulated time | <= 30 us | r4_ramp10 | r4x_ramp10: the same ramp integrated by the trapezoidal rule at half the step, each output's last crossing of the band's edges found by ngspice's meas (another integrator and another measuring code; the same circuit) | 0.9 <= value/x <= 1.1 | high 6.2896 at mos_ss-cap_typ-res_bcs | high 6.4796 at mos_ss-cap_typ-res_bcs | pass |
| zero_state_ua | current of output iout1 20 us after a start from every node at 0 V with the supply brought to 1.2 V in 10 ns | 8.50042 .. 11.5006 uA | zero_state | r3: the operating point's current of iout1 at 1.2 V | 0.99 <= value/x <= 1.01 | low 9.0276 at mos_ss-cap_typ-res_wcs; high 11.286 at mos_ff-cap_typ-res_bcs | low 9.0078 at mos_ss-cap_typ-res_wcs; high 11.256 at mos_ff-cap_typ-res_bcs | pass |
| supply_current_ua | current from the 1.2 V supply at the operating point, the outputs' currents into their loads included | <= 40 uA | r3 | zero_state: the supply current at the end of the transient | 0.98 <= value/x <= 1.02 | high 32.114 at mos_ff-cap_typ-res_bcs | high 32.011 at mos_ff-cap_typ-res_bcs | pass |
| supply_sensitivity_pct_per_v | the larger over both outputs of \|I(1.32 V) - I(1.08 V)\| / I(1.2 V) / 0.24 V | <= 4 %/V | r3 | linesweep: the same ratio from a DC sweep of the supply (another analysis: each point continued from the last) | 0.8 <= value/x <= 1.25 | high 2.1529 at mos_ss-cap_typ-res_bcs | high 2.1208 at mos_ss-cap_typ-res_bcs | pass |
| compliance_margin_mv | at 1.08 V supply, the lower over both outputs of (the highest output voltage at which the current stays within 1% of its value at the load's voltage) minus (the load's voltage) | >= 100 mV | compliance | compliance_tran: the same measure on a 200 us transient ramp of the output | abs(value - x) <= 20 mV | low 420.52 at mos_ss-cap_typ-res_bcs | low 420.1 at mos_ss-cap_typ-res_bcs | pass |

## Benches

| bench | what it runs |
|---|---|
| r3 | operating point at each supply of R3 (1.08, 1.2, 1.32 V), each output into a load like the OTA's ibias pin: a diode-connected sg13_lv_nmos of the OTA's MB1 size (6/1 um); the current through a 0 V source in series with each load |
| r4_ramp1 | the supply ramps from 0 to 1.2 V in 1 us, every node starting at 0 V (uic), outputs into their loads; transient to 25 us after the ramp's end (gear integration: the trapezoidal rule rang and left DC errors of up to 4 % in the supply current) |
| r4_ramp10 | as r4_ramp1 with a 10 us ramp |
| r4x_ramp1 | r4_ramp1 again by the trapezoidal rule at half the time step; ngspice's meas gives each output's final value (mean of the last microsecond) and the last crossings of the band's edges |
| r4x_ramp10 | as r4x_ramp1 with the 10 us ramp |
| zero_state | every node at 0 V (uic), the supply brought to 1.2 V in 10 ns: a 20 us transient (gear); currents and supply current at its end |
| linesweep | DC sweep of the supply from 1.08 to 1.32 V in 10 mV steps (each point continued from the last), outputs into their loads |
| compliance | supply at 1.08 V, the output's load replaced by a voltage source swept from 0 to 1.08 V in 2 mV steps (DC), one output at a time, the other into its load |
| compliance_tran | as compliance, the voltage source ramped from 0 to 1.08 V in 200 us (transient) |

## Derivation of the limits

### iout1_ua_1v08

R3: within +-15% of the design value 10.0005 uA

### iout1_ua_1v2

R3: within +-15% of the design value 10.0005 uA

### iout1_ua_1v32

R3: within +-15% of the design value 10.0005 uA

### iout2_ua_1v08

R3: within +-15% of the design value 10.0005 uA

### iout2_ua_1v2

R3: within +-15% of the design value 10.0005 uA

### iout2_ua_1v32

R3: within +-15% of the design value 10.0005 uA

### startup_us_ramp1us

R4: within 20 us after the ramp's end, i.e. 1 + 20 us after its start (the figure minus 1 us is the time after the ramp's end; negative: settled before it)

### startup_us_ramp10us

R4: within 20 us after the ramp's end, i.e. 10 + 20 us after its start (the figure minus 10 us is the time after the ramp's end; negative: settled before it)

### zero_state_ua

from every node at 0 V the reference must reach R3's band (this start, like R4's ramps, does not hold the zero-current state itself: the PMOS gates start at 0 V, not at vdd; see the start-up fault's analysis in faults.yaml)

### supply_current_ua

block budget: 10% of R5's 400 uA (the two OTAs take 30 % each)

### supply_sensitivity_pct_per_v

block budget: over R3's +-0.12 V the supply may move the current by 0.48 % of R3's +-15% (the budget's supply term is 0.29 %)

### compliance_margin_mv

block budget: headroom for the OTA's ibias pin above the replica load (mismatch, extraction)

## Design derivation

### design_value

Each output's design current 10.0005 uA (the value R3 is judged against): the loop equation V_R(I) = Vgs1(I) - Vgs2(I, Vsb = V_R) = I R solved on the measured table of the core NMOS finger (10/1 um, mos_tt, 27 C, device_char.json) for MN1 = 4 fingers and MN2 = 32 fingers (K = 8), with RR1 drawn w = 0.5 um, l = 46.825 um, b = 0 (23.92 kohm at res_typ by the model's formula): core current 2.5001 uA at V_R = 59.80 mV, times the output ratio 4. The resistor was chosen for a core current of 2.5 uA (outputs 10 uA, the OTA's ibias).

### region

Weak to moderate inversion: MN1 at 0.063 uA/um; the table's slope factor there n = 1.27 (n = dVg/(VT dln I); mos_tt 1.268, mos_ss 1.251, mos_ff 1.266, mos_sf 1.260, mos_fs 1.268); V_R = 59.8 mV against VT ln K = 53.8 mV for pure weak inversion. Why: in weak inversion the current is set by VT ln K / R, so the MOS corners move it little; in strong inversion it would go as 1/(mu Cox R^2) and rppd's corners alone would move it -17/+23 %.

### r3_budget

From the tables (per corner; percent of the design value): rppd's corners alone (234 and 286 ohm/sq against 260) -9.31 / +11.45 %; MOS corners alone -0.93 / +0.26 %; all 15 MOS x rppd pairs -10.17 / +11.72 %. Supply (+-0.12 V) through the cascoded output's conductance gds_m gds_c / gm_c and through MN2's drain behind its cascode: at most 0.290 % (mos_tt 0.009 + 0.2609 %, mos_ss 0.009 + 0.2804 %, mos_ff 0.009 + 0.2374 %, mos_sf 0.009 + 0.2706 %, mos_fs 0.009 + 0.2490 %). Mirror: MP3C's drain sits at vbp = vdd - |Vgs3| = 0.64 V, the output cascode's at the load (about 0.35 V); the difference reaches the mirror device's Vsd as dV gds_c/gm_c: 0.022 %. Start-up: MS3's current at Vgs = 0 into vbp: 0.0068 %. Total: -10.49 / +12.04 % against +-15%.

### startup

MS1 (0.3/20 um PMOS, gate at vss) pulls st up; MS3 (1/0.5 um) sinks current from vbp, and MS4 (the same) pulls vbpc down, until MS2 (40/1 um, as MN1, so that it sinks about the core current in saturation) pulls st down. MS1's current once the reference runs (table: gate at 0 V, drain at 10 mV) is mos_tt 538 nA, mos_ss 472 nA, mos_ff 609 nA, mos_sf 574 nA, mos_fs 505 nA; it flows for good and is part of supply_current_ua (design about 27.5 uA: core 2 x 2.5, cascode biases 2 x 1.25, outputs 2 x 10 uA, plus the pull-up).

### cascode_biases

vbpc: MPB 1/8 um diode at half the core current (MNB, half of MN1). vbnc: MNN 10/1 um diode on MN1R (half of MN1) at half the core current (MPN, half of MP3); MN2C is 16 fingers of MNN's size at twice MNN's current, so that in weak inversion it sits VT ln K above MNN's source: MN2's drain at about vbn + V_R.

### layout

blocks/iref/layout.py draws the device list with the layout engine inside a closed substrate-tie ring (Activ, pSD, contacts, Metal1) on vss, joined to the vss tie strip by Metal1 at both ends (block.yaml guard_ring: vss; the rule is the guardring gate). No n-well ring: the PMOS row sits in one NWell whose vdd tie strip runs along the row (the engine's); the block carries DC currents only and switches nothing, so a second ring against its own injection was not wanted; the vss ring keeps the biquad's switching currents in the substrate away from the core.

### topology

Topology (every device a kit device; nets in devices()): - Core: NMOS MN1 (diode, NF1 fingers of CORE_N) and MN2 (K times MN1) share their gate vbn; MN2's source sits on the rppd resistor RR1. A 1:1 PMOS mirror (MP3 diode side, MP4) forces equal currents, so the core current solves V_R(I) = Vgs1(I) - Vgs2(I, Vsb = V_R) = I * R: in weak inversion V_R is about VT ln K, the current about VT ln K / R. The PMOS mirror is cascoded (MP3C/MP4C at vbpc, MP3's diode taken through its cascode), and MN2's drain is held by MN2C at vbnc, so that the supply moves no core device's drain voltage (a trial without MN2C gave -1.9/+1.7 % over 1.08..1.32 V: MN2's drain followed vdd and its drain-induced threshold shift moved V_R). MN2C is sized so that MN2's drain sits V_R above vbn: MN1 and MN2 then see the same Vds (vbn) at every corner and their drain-induced shifts cancel in V_R (a trial with MN1 taken through a cascode too left MN1 at 0.12..0.17 V and MN2 at 0.17..0.28 V: the MOS corners moved the current -2.2/+2.1 %; with equal Vds -1.2/+0.6 %). - Cascode biases: vbpc from a PMOS diode MPB fed by MNB (a copy of MN1 at half its current), a long narrow diode whose |Vgs| exceeds the cascodes' by the mirror devices' saturation voltage; vbnc from an NMOS diode MNN stacked on MN1R (a copy of MN1 at half its width) and fed by MPN (a copy of MP3 at half its current): vbnc = vbn + Vgs(MNN), and MN2C (2K fingers of MNN's size, at twice its current) then sits V_R = VT ln K above MNN's source in weak inversion. - Outputs: N_OUTPUTS copies of the PMOS mirror, each NOUT times MP3 with its cascode at vbpc, sourcing I_OUT into a load like the OTA's ibias pin (a diode-connected NMOS). - Start-up: MS1 (a long PMOS, always on) pulls node st up; MS3 (gate st) then sinks current from vbp, which turns the PMOS mirror on, and MS4 pulls vbpc down, which turns the PMOS cascodes on (without MS4 the cascodes' gate stayed near vdd after a fast ramp and the start-up waited 3 us at mos_ss for vbpc to leak down); once the core runs, MS2 (gate vbn, as wide as MN1) pulls st to a few mV and MS3 and MS4 are off. The zero-current state is thus not an equilibrium. MS1's current flows for good and is counted in the supply current.

## Values per corner: schematic

| corner | iout1_ua_1v08 | iout1_ua_1v2 | iout1_ua_1v32 | iout2_ua_1v08 | iout2_ua_1v2 | iout2_ua_1v32 | startup_us_ramp1us | startup_us_ramp10us | zero_state_ua | supply_current_ua | supply_sensitivity_pct_per_v | compliance_margin_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | <= 21 us | <= 30 us | 8.50042 .. 11.5006 uA | <= 40 uA | <= 4 %/V | >= 100 mV |
| mos_tt-cap_typ-res_typ | 10.052 (x-check 10, agrees) | 10.075 (x-check 10, agrees) | 10.095 (x-check 10, agrees) | 10.052 (x-check 10, agrees) | 10.075 (x-check 10, agrees) | 10.095 (x-check 10, agrees) | 1.145 (x-check 1.1525, agrees) | 5.8396 (x-check 5.8312, agrees) | 10.075 (x-check 10.075, agrees) | 28.584 (x-check 28.584, agrees) | 1.7948 (x-check 1.7927, agrees) | 479.07 (x-check 478.01, agrees) |
| mos_tt-cap_typ-res_wcs | 9.1185 (x-check 9.0695, agrees) | 9.1392 (x-check 9.0695, agrees) | 9.157 (x-check 9.0695, agrees) | 9.1185 (x-check 9.0695, agrees) | 9.1392 (x-check 9.0695, agrees) | 9.157 (x-check 9.0695, agrees) | 1.165 (x-check 1.1759, agrees) | 5.7796 (x-check 5.7691, agrees) | 9.1392 (x-check 9.1392, agrees) | 26.013 (x-check 26.013, agrees) | 1.7562 (x-check 1.7566, agrees) | 494.57 (x-check 493.45, agrees) |
| mos_tt-cap_typ-res_bcs | 11.198 (x-check 11.146, agrees) | 11.225 (x-check 11.146, agrees) | 11.248 (x-check 11.146, agrees) | 11.198 (x-check 11.146, agrees) | 11.225 (x-check 11.146, agrees) | 11.248 (x-check 11.146, agrees) | 1.115 (x-check 1.1278, agrees) | 5.9196 (x-check 5.9113, agrees) | 11.225 (x-check 11.225, agrees) | 31.736 (x-check 31.736, agrees) | 1.8337 (x-check 1.8365, agrees) | 461.11 (x-check 460.13, agrees) |
| mos_tt-cap_wcs-res_typ | 10.052 (x-check 10, agrees) | 10.075 (x-check 10, agrees) | 10.095 (x-check 10, agrees) | 10.052 (x-check 10, agrees) | 10.075 (x-check 10, agrees) | 10.095 (x-check 10, agrees) | 1.145 (x-check 1.1525, agrees) | 5.8396 (x-check 5.8312, agrees) | 10.075 (x-check 10.075, agrees) | 28.584 (x-check 28.584, agrees) | 1.7948 (x-check 1.7927, agrees) | 479.07 (x-check 478.01, agrees) |
| mos_tt-cap_wcs-res_wcs | 9.1185 (x-check 9.0695, agrees) | 9.1392 (x-check 9.0695, agrees) | 9.157 (x-check 9.0695, agrees) | 9.1185 (x-check 9.0695, agrees) | 9.1392 (x-check 9.0695, agrees) | 9.157 (x-check 9.0695, agrees) | 1.165 (x-check 1.1759, agrees) | 5.7796 (x-check 5.7691, agrees) | 9.1392 (x-check 9.1392, agrees) | 26.013 (x-check 26.013, agrees) | 1.7562 (x-check 1.7566, agrees) | 494.57 (x-check 493.45, agrees) |
| mos_tt-cap_wcs-res_bcs | 11.198 (x-check 11.146, agrees) | 11.225 (x-check 11.146, agrees) | 11.248 (x-check 11.146, agrees) | 11.198 (x-check 11.146, agrees) | 11.225 (x-check 11.146, agrees) | 11.248 (x-check 11.146, agrees) | 1.115 (x-check 1.1278, agrees) | 5.9196 (x-check 5.9113, agrees) | 11.225 (x-check 11.225, agrees) | 31.736 (x-check 31.736, agrees) | 1.8337 (x-check 1.8365, agrees) | 461.11 (x-check 460.13, agrees) |
| mos_tt-cap_bcs-res_typ | 10.052 (x-check 10, agrees) | 10.075 (x-check 10, agrees) | 10.095 (x-check 10, agrees) | 10.052 (x-check 10, agrees) | 10.075 (x-check 10, agrees) | 10.095 (x-check 10, agrees) | 1.145 (x-check 1.1525, agrees) | 5.8396 (x-check 5.8312, agrees) | 10.075 (x-check 10.075, agrees) | 28.584 (x-check 28.584, agrees) | 1.7948 (x-check 1.7927, agrees) | 479.07 (x-check 478.01, agrees) |
| mos_tt-cap_bcs-res_wcs | 9.1185 (x-check 9.0695, agrees) | 9.1392 (x-check 9.0695, agrees) | 9.157 (x-check 9.0695, agrees) | 9.1185 (x-check 9.0695, agrees) | 9.1392 (x-check 9.0695, agrees) | 9.157 (x-check 9.0695, agrees) | 1.165 (x-check 1.1759, agrees) | 5.7796 (x-check 5.7691, agrees) | 9.1392 (x-check 9.1392, agrees) | 26.013 (x-check 26.013, agrees) | 1.7562 (x-check 1.7566, agrees) | 494.57 (x-check 493.45, agrees) |
| mos_tt-cap_bcs-res_bcs | 11.198 (x-check 11.146, agrees) | 11.225 (x-check 11.146, agrees) | 11.248 (x-check 11.146, agrees) | 11.198 (x-check 11.146, agrees) | 11.225 (x-check 11.146, agrees) | 11.248 (x-check 11.146, agrees) | 1.115 (x-check 1.1278, agrees) | 5.9196 (x-check 5.9113, agrees) | 11.225 (x-check 11.225, agrees) | 31.736 (x-check 31.736, agrees) | 1.8337 (x-check 1.8365, agrees) | 461.11 (x-check 460.13, agrees) |
| mos_ss-cap_typ-res_typ | 9.9259 (x-check 9.9074, agrees) | 9.953 (x-check 9.9074, agrees) | 9.9761 (x-check 9.9074, agrees) | 9.9259 (x-check 9.9074, agrees) | 9.953 (x-check 9.9074, agrees) | 9.9761 (x-check 9.9074, agrees) | 1.195 (x-check 1.2061, agrees) | 6.1896 (x-check 6.1804, agrees) | 9.953 (x-check 9.953, agrees) | 28.062 (x-check 28.062, agrees) | 2.1028 (x-check 2.1032, agrees) | 438.46 (x-check 437.49, agrees) |
| mos_ss-cap_typ-res_wcs | 9.0035 (x-check 8.983, agrees) | 9.0276 (x-check 8.983, agrees) | 9.0481 (x-check 8.983, agrees) | 9.0035 (x-check 8.983, agrees) | 9.0276 (x-check 8.983, agrees) | 9.0481 (x-check 8.983, agrees) | 1.215 (x-check 1.2289, agrees) | 6.0996 (x-check 6.0963, agrees) | 9.0276 (x-check 9.0276, agrees) | 25.529 (x-check 25.529, agrees) | 2.0594 (x-check 2.0601, agrees) | 453.93 (x-check 452.9, agrees) |
| mos_ss-cap_typ-res_bcs | 11.059 (x-check 11.043, agrees) | 11.09 (x-check 11.043, agrees) | 11.116 (x-check 11.043, agrees) | 11.059 (x-check 11.043, agrees) | 11.09 (x-check 11.043, agrees) | 11.116 (x-check 11.043, agrees) | 1.175 (x-check 1.1822, agrees) | 6.2896 (x-check 6.2851, agrees) | 11.09 (x-check 11.09, agrees) | 31.168 (x-check 31.168, agrees) | 2.1529 (x-check 2.1527, agrees) | 420.52 (x-check 419.62, agrees) |
| mos_ss-cap_wcs-res_typ | 9.9259 (x-check 9.9074, agrees) | 9.953 (x-check 9.9074, agrees) | 9.9761 (x-check 9.9074, agrees) | 9.9259 (x-check 9.9074, agrees) | 9.953 (x-check 9.9074, agrees) | 9.9761 (x-check 9.9074, agrees) | 1.195 (x-check 1.2061, agrees) | 6.1896 (x-check 6.1804, agrees) | 9.953 (x-check 9.953, agrees) | 28.062 (x-check 28.062, agrees) | 2.1028 (x-check 2.1032, agrees) | 438.46 (x-check 437.49, agrees) |
| mos_ss-cap_wcs-res_wcs | 9.0035 (x-check 8.983, agrees) | 9.0276 (x-check 8.983, agrees) | 9.0481 (x-check 8.983, agrees) | 9.0035 (x-check 8.983, agrees) | 9.0276 (x-check 8.983, agrees) | 9.0481 (x-check 8.983, agrees) | 1.215 (x-check 1.2289, agrees) | 6.0996 (x-check 6.0963, agrees) | 9.0276 (x-check 9.0276, agrees) | 25.529 (x-check 25.529, agrees) | 2.0594 (x-check 2.0601, agrees) | 453.93 (x-check 452.9, agrees) |
| mos_ss-cap_wcs-res_bcs | 11.059 (x-check 11.043, agrees) | 11.09 (x-check 11.043, agrees) | 11.116 (x-check 11.043, agrees) | 11.059 (x-check 11.043, agrees) | 11.09 (x-check 11.043, agrees) | 11.116 (x-check 11.043, agrees) | 1.175 (x-check 1.1822, agrees) | 6.2896 (x-check 6.2851, agrees) | 11.09 (x-check 11.09, agrees) | 31.168 (x-check 31.168, agrees) | 2.1529 (x-check 2.1527, agrees) | 420.52 (x-check 419.62, agrees) |
| mos_ss-cap_bcs-res_typ | 9.9259 (x-check 9.9074, agrees) | 9.953 (x-check 9.9074, agrees) | 9.9761 (x-check 9.9074, agrees) | 9.9259 (x-check 9.9074, agrees) | 9.953 (x-check 9.9074, agrees) | 9.9761 (x-check 9.9074, agrees) | 1.195 (x-check 1.2061, agrees) | 6.1896 (x-check 6.1804, agrees) | 9.953 (x-check 9.953, agrees) | 28.062 (x-check 28.062, agrees) | 2.1028 (x-check 2.1032, agrees) | 438.46 (x-check 437.49, agrees) |
| mos_ss-cap_bcs-res_wcs | 9.0035 (x-check 8.983, agrees) | 9.0276 (x-check 8.983, agrees) | 9.0481 (x-check 8.983, agrees) | 9.0035 (x-check 8.983, agrees) | 9.0276 (x-check 8.983, agrees) | 9.0481 (x-check 8.983, agrees) | 1.215 (x-check 1.2289, agrees) | 6.0996 (x-check 6.0963, agrees) | 9.0276 (x-check 9.0276, agrees) | 25.529 (x-check 25.529, agrees) | 2.0594 (x-check 2.0601, agrees) | 453.93 (x-check 452.9, agrees) |
| mos_ss-cap_bcs-res_bcs | 11.059 (x-check 11.043, agrees) | 11.09 (x-check 11.043, agrees) | 11.116 (x-check 11.043, agrees) | 11.059 (x-check 11.043, agrees) | 11.09 (x-check 11.043, agrees) | 11.116 (x-check 11.043, agrees) | 1.175 (x-check 1.1822, agrees) | 6.2896 (x-check 6.2851, agrees) | 11.09 (x-check 11.09, agrees) | 31.168 (x-check 31.168, agrees) | 2.1529 (x-check 2.1527, agrees) | 420.52 (x-check 419.62, agrees) |
| mos_ff-cap_typ-res_typ | 10.111 (x-check 10.026, agrees) | 10.133 (x-check 10.026, agrees) | 10.152 (x-check 10.026, agrees) | 10.111 (x-check 10.026, agrees) | 10.133 (x-check 10.026, agrees) | 10.152 (x-check 10.026, agrees) | 0.9796 (x-check 0.96178, agrees) | 5.2696 (x-check 5.2659, agrees) | 10.133 (x-check 10.133, agrees) | 28.941 (x-check 28.941, agrees) | 1.649 (x-check 1.6505, agrees) | 518.81 (x-check 517.66, agrees) |
| mos_ff-cap_typ-res_wcs | 9.1745 (x-check 9.0934, agrees) | 9.1936 (x-check 9.0934, agrees) | 9.2107 (x-check 9.0934, agrees) | 9.1745 (x-check 9.0934, agrees) | 9.1936 (x-check 9.0934, agrees) | 9.2107 (x-check 9.0934, agrees) | 0.95953 (x-check 0.94035, agrees) | 5.1696 (x-check 5.1668, agrees) | 9.1936 (x-check 9.1936, agrees) | 26.353 (x-check 26.353, agrees) | 1.6384 (x-check 1.6385, agrees) | 534.25 (x-check 533.03, agrees) |
| mos_ff-cap_typ-res_bcs | 11.262 (x-check 11.173, agrees) | 11.286 (x-check 11.173, agrees) | 11.307 (x-check 11.173, agrees) | 11.262 (x-check 11.173, agrees) | 11.286 (x-check 11.173, agrees) | 11.307 (x-check 11.173, agrees) | 0.9996 (x-check 0.9797, agrees) | 5.3896 (x-check 5.3823, agrees) | 11.286 (x-check 11.286, agrees) | 32.114 (x-check 32.114, agrees) | 1.6724 (x-check 1.6746, agrees) | 500.94 (x-check 499.87, agrees) |
| mos_ff-cap_wcs-res_typ | 10.111 (x-check 10.026, agrees) | 10.133 (x-check 10.026, agrees) | 10.152 (x-check 10.026, agrees) | 10.111 (x-check 10.026, agrees) | 10.133 (x-check 10.026, agrees) | 10.152 (x-check 10.026, agrees) | 0.9796 (x-check 0.96178, agrees) | 5.2696 (x-check 5.2659, agrees) | 10.133 (x-check 10.133, agrees) | 28.941 (x-check 28.941, agrees) | 1.649 (x-check 1.6505, agrees) | 518.81 (x-check 517.66, agrees) |
| mos_ff-cap_wcs-res_wcs | 9.1745 (x-check 9.0934, agrees) | 9.1936 (x-check 9.0934, agrees) | 9.2107 (x-check 9.0934, agrees) | 9.1745 (x-check 9.0934, agrees) | 9.1936 (x-check 9.0934, agrees) | 9.2107 (x-check 9.0934, agrees) | 0.95953 (x-check 0.94035, agrees) | 5.1696 (x-check 5.1668, agrees) | 9.1936 (x-check 9.1936, agrees) | 26.353 (x-check 26.353, agrees) | 1.6384 (x-check 1.6385, agrees) | 534.25 (x-check 533.03, agrees) |
| mos_ff-cap_wcs-res_bcs | 11.262 (x-check 11.173, agrees) | 11.286 (x-check 11.173, agrees) | 11.307 (x-check 11.173, agrees) | 11.262 (x-check 11.173, agrees) | 11.286 (x-check 11.173, agrees) | 11.307 (x-check 11.173, agrees) | 0.9996 (x-check 0.9797, agrees) | 5.3896 (x-check 5.3823, agrees) | 11.286 (x-check 11.286, agrees) | 32.114 (x-check 32.114, agrees) | 1.6724 (x-check 1.6746, agrees) | 500.94 (x-check 499.87, agrees) |
| mos_ff-cap_bcs-res_typ | 10.111 (x-check 10.026, agrees) | 10.133 (x-check 10.026, agrees) | 10.152 (x-check 10.026, agrees) | 10.111 (x-check 10.026, agrees) | 10.133 (x-check 10.026, agrees) | 10.152 (x-check 10.026, agrees) | 0.9796 (x-check 0.96178, agrees) | 5.2696 (x-check 5.2659, agrees) | 10.133 (x-check 10.133, agrees) | 28.941 (x-check 28.941, agrees) | 1.649 (x-check 1.6505, agrees) | 518.81 (x-check 517.66, agrees) |
| mos_ff-cap_bcs-res_wcs | 9.1745 (x-check 9.0934, agrees) | 9.1936 (x-check 9.0934, agrees) | 9.2107 (x-check 9.0934, agrees) | 9.1745 (x-check 9.0934, agrees) | 9.1936 (x-check 9.0934, agrees) | 9.2107 (x-check 9.0934, agrees) | 0.95953 (x-check 0.94035, agrees) | 5.1696 (x-check 5.1668, agrees) | 9.1936 (x-check 9.1936, agrees) | 26.353 (x-check 26.353, agrees) | 1.6384 (x-check 1.6385, agrees) | 534.25 (x-check 533.03, agrees) |
| mos_ff-cap_bcs-res_bcs | 11.262 (x-check 11.173, agrees) | 11.286 (x-check 11.173, agrees) | 11.307 (x-check 11.173, agrees) | 11.262 (x-check 11.173, agrees) | 11.286 (x-check 11.173, agrees) | 11.307 (x-check 11.173, agrees) | 0.9996 (x-check 0.9797, agrees) | 5.3896 (x-check 5.3823, agrees) | 11.286 (x-check 11.286, agrees) | 32.114 (x-check 32.114, agrees) | 1.6724 (x-check 1.6746, agrees) | 500.94 (x-check 499.87, agrees) |
| mos_sf-cap_typ-res_typ | 10.001 (x-check 9.954, agrees) | 10.025 (x-check 9.954, agrees) | 10.045 (x-check 9.954, agrees) | 10.001 (x-check 9.954, agrees) | 10.025 (x-check 9.954, agrees) | 10.045 (x-check 9.954, agrees) | 1.145 (x-check 1.1494, agrees) | 5.5696 (x-check 5.5684, agrees) | 10.025 (x-check 10.025, agrees) | 28.493 (x-check 28.493, agrees) | 1.8329 (x-check 1.8315, agrees) | 459.42 (x-check 458.35, agrees) |
| mos_sf-cap_typ-res_wcs | 9.0719 (x-check 9.0263, agrees) | 9.093 (x-check 9.0263, agrees) | 9.111 (x-check 9.0263, agrees) | 9.0719 (x-check 9.0263, agrees) | 9.093 (x-check 9.0263, agrees) | 9.111 (x-check 9.0263, agrees) | 1.165 (x-check 1.1717, agrees) | 5.4996 (x-check 5.4926, agrees) | 9.093 (x-check 9.093, agrees) | 25.933 (x-check 25.933, agrees) | 1.7908 (x-check 1.7911, agrees) | 474.9 (x-check 473.78, agrees) |
| mos_sf-cap_typ-res_bcs | 11.142 (x-check 11.093, agrees) | 11.17 (x-check 11.093, agrees) | 11.193 (x-check 11.093, agrees) | 11.142 (x-check 11.093, agrees) | 11.17 (x-check 11.093, agrees) | 11.193 (x-check 11.093, agrees) | 1.115 (x-check 1.126, agrees) | 5.6696 (x-check 5.6657, agrees) | 11.17 (x-check 11.17, agrees) | 31.633 (x-check 31.633, agrees) | 1.8801 (x-check 1.8799, agrees) | 441.47 (x-check 440.48, agrees) |
| mos_sf-cap_wcs-res_typ | 10.001 (x-check 9.954, agrees) | 10.025 (x-check 9.954, agrees) | 10.045 (x-check 9.954, agrees) | 10.001 (x-check 9.954, agrees) | 10.025 (x-check 9.954, agrees) | 10.045 (x-check 9.954, agrees) | 1.145 (x-check 1.1494, agrees) | 5.5696 (x-check 5.5684, agrees) | 10.025 (x-check 10.025, agrees) | 28.493 (x-check 28.493, agrees) | 1.8329 (x-check 1.8315, agrees) | 459.42 (x-check 458.35, agrees) |
| mos_sf-cap_wcs-res_wcs | 9.0719 (x-check 9.0263, agrees) | 9.093 (x-check 9.0263, agrees) | 9.111 (x-check 9.0263, agrees) | 9.0719 (x-check 9.0263, agrees) | 9.093 (x-check 9.0263, agrees) | 9.111 (x-check 9.0263, agrees) | 1.165 (x-check 1.1717, agrees) | 5.4996 (x-check 5.4926, agrees) | 9.093 (x-check 9.093, agrees) | 25.933 (x-check 25.933, agrees) | 1.7908 (x-check 1.7911, agrees) | 474.9 (x-check 473.78, agrees) |
| mos_sf-cap_wcs-res_bcs | 11.142 (x-check 11.093, agrees) | 11.17 (x-check 11.093, agrees) | 11.193 (x-check 11.093, agrees) | 11.142 (x-check 11.093, agrees) | 11.17 (x-check 11.093, agrees) | 11.193 (x-check 11.093, agrees) | 1.115 (x-check 1.126, agrees) | 5.6696 (x-check 5.6657, agrees) | 11.17 (x-check 11.17, agrees) | 31.633 (x-check 31.633, agrees) | 1.8801 (x-check 1.8799, agrees) | 441.47 (x-check 440.48, agrees) |
| mos_sf-cap_bcs-res_typ | 10.001 (x-check 9.954, agrees) | 10.025 (x-check 9.954, agrees) | 10.045 (x-check 9.954, agrees) | 10.001 (x-check 9.954, agrees) | 10.025 (x-check 9.954, agrees) | 10.045 (x-check 9.954, agrees) | 1.145 (x-check 1.1494, agrees) | 5.5696 (x-check 5.5684, agrees) | 10.025 (x-check 10.025, agrees) | 28.493 (x-check 28.493, agrees) | 1.8329 (x-check 1.8315, agrees) | 459.42 (x-check 458.35, agrees) |
| mos_sf-cap_bcs-res_wcs | 9.0719 (x-check 9.0263, agrees) | 9.093 (x-check 9.0263, agrees) | 9.111 (x-check 9.0263, agrees) | 9.0719 (x-check 9.0263, agrees) | 9.093 (x-check 9.0263, agrees) | 9.111 (x-check 9.0263, agrees) | 1.165 (x-check 1.1717, agrees) | 5.4996 (x-check 5.4926, agrees) | 9.093 (x-check 9.093, agrees) | 25.933 (x-check 25.933, agrees) | 1.7908 (x-check 1.7911, agrees) | 474.9 (x-check 473.78, agrees) |
| mos_sf-cap_bcs-res_bcs | 11.142 (x-check 11.093, agrees) | 11.17 (x-check 11.093, agrees) | 11.193 (x-check 11.093, agrees) | 11.142 (x-check 11.093, agrees) | 11.17 (x-check 11.093, agrees) | 11.193 (x-check 11.093, agrees) | 1.115 (x-check 1.126, agrees) | 5.6696 (x-check 5.6657, agrees) | 11.17 (x-check 11.17, agrees) | 31.633 (x-check 31.633, agrees) | 1.8801 (x-check 1.8799, agrees) | 441.47 (x-check 440.48, agrees) |
| mos_fs-cap_typ-res_typ | 10.068 (x-check 10.013, agrees) | 10.091 (x-check 10.013, agrees) | 10.111 (x-check 10.013, agrees) | 10.068 (x-check 10.013, agrees) | 10.091 (x-check 10.013, agrees) | 10.111 (x-check 10.013, agrees) | 1.125 (x-check 1.1419, agrees) | 5.8896 (x-check 5.8889, agrees) | 10.091 (x-check 10.091, agrees) | 28.586 (x-check 28.586, agrees) | 1.7631 (x-check 1.764, agrees) | 498.56 (x-check 497.52, agrees) |
| mos_fs-cap_typ-res_wcs | 9.1341 (x-check 9.0809, agrees) | 9.1546 (x-check 9.0809, agrees) | 9.1722 (x-check 9.0809, agrees) | 9.1341 (x-check 9.0809, agrees) | 9.1546 (x-check 9.0809, agrees) | 9.1722 (x-check 9.0809, agrees) | 1.155 (x-check 1.1683, agrees) | 5.7896 (x-check 5.7879, agrees) | 9.1546 (x-check 9.1546, agrees) | 26.014 (x-check 26.014, agrees) | 1.7359 (x-check 1.736, agrees) | 514.02 (x-check 512.91, agrees) |
| mos_fs-cap_typ-res_bcs | 11.216 (x-check 11.159, agrees) | 11.242 (x-check 11.159, agrees) | 11.264 (x-check 11.159, agrees) | 11.216 (x-check 11.159, agrees) | 11.242 (x-check 11.159, agrees) | 11.264 (x-check 11.159, agrees) | 1.095 (x-check 1.1132, agrees) | 6.0096 (x-check 6.0084, agrees) | 11.242 (x-check 11.242, agrees) | 31.739 (x-check 31.739, agrees) | 1.7976 (x-check 1.8001, agrees) | 480.66 (x-check 479.68, agrees) |
| mos_fs-cap_wcs-res_typ | 10.068 (x-check 10.013, agrees) | 10.091 (x-check 10.013, agrees) | 10.111 (x-check 10.013, agrees) | 10.068 (x-check 10.013, agrees) | 10.091 (x-check 10.013, agrees) | 10.111 (x-check 10.013, agrees) | 1.125 (x-check 1.1419, agrees) | 5.8896 (x-check 5.8889, agrees) | 10.091 (x-check 10.091, agrees) | 28.586 (x-check 28.586, agrees) | 1.7631 (x-check 1.764, agrees) | 498.56 (x-check 497.52, agrees) |
| mos_fs-cap_wcs-res_wcs | 9.1341 (x-check 9.0809, agrees) | 9.1546 (x-check 9.0809, agrees) | 9.1722 (x-check 9.0809, agrees) | 9.1341 (x-check 9.0809, agrees) | 9.1546 (x-check 9.0809, agrees) | 9.1722 (x-check 9.0809, agrees) | 1.155 (x-check 1.1683, agrees) | 5.7896 (x-check 5.7879, agrees) | 9.1546 (x-check 9.1546, agrees) | 26.014 (x-check 26.014, agrees) | 1.7359 (x-check 1.736, agrees) | 514.02 (x-check 512.91, agrees) |
| mos_fs-cap_wcs-res_bcs | 11.216 (x-check 11.159, agrees) | 11.242 (x-check 11.159, agrees) | 11.264 (x-check 11.159, agrees) | 11.216 (x-check 11.159, agrees) | 11.242 (x-check 11.159, agrees) | 11.264 (x-check 11.159, agrees) | 1.095 (x-check 1.1132, agrees) | 6.0096 (x-check 6.0084, agrees) | 11.242 (x-check 11.242, agrees) | 31.739 (x-check 31.739, agrees) | 1.7976 (x-check 1.8001, agrees) | 480.66 (x-check 479.68, agrees) |
| mos_fs-cap_bcs-res_typ | 10.068 (x-check 10.013, agrees) | 10.091 (x-check 10.013, agrees) | 10.111 (x-check 10.013, agrees) | 10.068 (x-check 10.013, agrees) | 10.091 (x-check 10.013, agrees) | 10.111 (x-check 10.013, agrees) | 1.125 (x-check 1.1419, agrees) | 5.8896 (x-check 5.8889, agrees) | 10.091 (x-check 10.091, agrees) | 28.586 (x-check 28.586, agrees) | 1.7631 (x-check 1.764, agrees) | 498.56 (x-check 497.52, agrees) |
| mos_fs-cap_bcs-res_wcs | 9.1341 (x-check 9.0809, agrees) | 9.1546 (x-check 9.0809, agrees) | 9.1722 (x-check 9.0809, agrees) | 9.1341 (x-check 9.0809, agrees) | 9.1546 (x-check 9.0809, agrees) | 9.1722 (x-check 9.0809, agrees) | 1.155 (x-check 1.1683, agrees) | 5.7896 (x-check 5.7879, agrees) | 9.1546 (x-check 9.1546, agrees) | 26.014 (x-check 26.014, agrees) | 1.7359 (x-check 1.736, agrees) | 514.02 (x-check 512.91, agrees) |
| mos_fs-cap_bcs-res_bcs | 11.216 (x-check 11.159, agrees) | 11.242 (x-check 11.159, agrees) | 11.264 (x-check 11.159, agrees) | 11.216 (x-check 11.159, agrees) | 11.242 (x-check 11.159, agrees) | 11.264 (x-check 11.159, agrees) | 1.095 (x-check 1.1132, agrees) | 6.0096 (x-check 6.0084, agrees) | 11.242 (x-check 11.242, agrees) | 31.739 (x-check 31.739, agrees) | 1.7976 (x-check 1.8001, agrees) | 480.66 (x-check 479.68, agrees) |
| worst | low 9.0035 at mos_ss-cap_typ-res_wcs; high 11.262 at mos_ff-cap_typ-res_bcs | low 9.0276 at mos_ss-cap_typ-res_wcs; high 11.286 at mos_ff-cap_typ-res_bcs | low 9.0481 at mos_ss-cap_typ-res_wcs; high 11.307 at mos_ff-cap_typ-res_bcs | low 9.0035 at mos_ss-cap_typ-res_wcs; high 11.262 at mos_ff-cap_typ-res_bcs | low 9.0276 at mos_ss-cap_typ-res_wcs; high 11.286 at mos_ff-cap_typ-res_bcs | low 9.0481 at mos_ss-cap_typ-res_wcs; high 11.307 at mos_ff-cap_typ-res_bcs | high 1.215 at mos_ss-cap_typ-res_wcs | high 6.2896 at mos_ss-cap_typ-res_bcs | low 9.0276 at mos_ss-cap_typ-res_wcs; high 11.286 at mos_ff-cap_typ-res_bcs | high 32.114 at mos_ff-cap_typ-res_bcs | high 2.1529 at mos_ss-cap_typ-res_bcs | low 420.52 at mos_ss-cap_typ-res_bcs |

## Values per corner: extracted

| corner | iout1_ua_1v08 | iout1_ua_1v2 | iout1_ua_1v32 | iout2_ua_1v08 | iout2_ua_1v2 | iout2_ua_1v32 | startup_us_ramp1us | startup_us_ramp10us | zero_state_ua | supply_current_ua | supply_sensitivity_pct_per_v | compliance_margin_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | 8.50042 .. 11.5006 uA | <= 21 us | <= 30 us | 8.50042 .. 11.5006 uA | <= 40 uA | <= 4 %/V | >= 100 mV |
| mos_tt-cap_typ-res_typ | 10.028 (x-check 10, agrees) | 10.051 (x-check 10, agrees) | 10.071 (x-check 10, agrees) | 10.005 (x-check 10, agrees) | 10.028 (x-check 10, agrees) | 10.047 (x-check 10, agrees) | 1.215 (x-check 1.2288, agrees) | 5.8496 (x-check 5.8428, agrees) | 10.051 (x-check 10.051, agrees) | 28.5 (x-check 28.5, agrees) | 1.7618 (x-check 1.7612, agrees) | 478.68 (x-check 477.35, agrees) |
| mos_tt-cap_typ-res_wcs | 9.0985 (x-check 9.0695, agrees) | 9.1189 (x-check 9.0695, agrees) | 9.1362 (x-check 9.0695, agrees) | 9.0784 (x-check 9.0695, agrees) | 9.0987 (x-check 9.0695, agrees) | 9.116 (x-check 9.0695, agrees) | 1.255 (x-check 1.2595, agrees) | 5.7796 (x-check 5.7769, agrees) | 9.1189 (x-check 9.1189, agrees) | 25.942 (x-check 25.942, agrees) | 1.7249 (x-check 1.7252, agrees) | 494.21 (x-check 492.8, agrees) |
| mos_tt-cap_typ-res_bcs | 11.17 (x-check 11.146, agrees) | 11.196 (x-check 11.146, agrees) | 11.218 (x-check 11.146, agrees) | 11.142 (x-check 11.146, agrees) | 11.168 (x-check 11.146, agrees) | 11.19 (x-check 11.146, agrees) | 1.185 (x-check 1.1947, agrees) | 5.9296 (x-check 5.9236, agrees) | 11.196 (x-check 11.196, agrees) | 31.635 (x-check 31.635, agrees) | 1.805 (x-check 1.805, agrees) | 460.69 (x-check 459.45, agrees) |
| mos_tt-cap_wcs-res_typ | 10.028 (x-check 10, agrees) | 10.051 (x-check 10, agrees) | 10.071 (x-check 10, agrees) | 10.005 (x-check 10, agrees) | 10.028 (x-check 10, agrees) | 10.047 (x-check 10, agrees) | 1.215 (x-check 1.2288, agrees) | 5.8496 (x-check 5.8428, agrees) | 10.051 (x-check 10.051, agrees) | 28.5 (x-check 28.5, agrees) | 1.7618 (x-check 1.7612, agrees) | 478.68 (x-check 477.35, agrees) |
| mos_tt-cap_wcs-res_wcs | 9.0985 (x-check 9.0695, agrees) | 9.1189 (x-check 9.0695, agrees) | 9.1362 (x-check 9.0695, agrees) | 9.0784 (x-check 9.0695, agrees) | 9.0987 (x-check 9.0695, agrees) | 9.116 (x-check 9.0695, agrees) | 1.255 (x-check 1.2595, agrees) | 5.7796 (x-check 5.7769, agrees) | 9.1189 (x-check 9.1189, agrees) | 25.942 (x-check 25.942, agrees) | 1.7249 (x-check 1.7252, agrees) | 494.21 (x-check 492.8, agrees) |
| mos_tt-cap_wcs-res_bcs | 11.17 (x-check 11.146, agrees) | 11.196 (x-check 11.146, agrees) | 11.218 (x-check 11.146, agrees) | 11.142 (x-check 11.146, agrees) | 11.168 (x-check 11.146, agrees) | 11.19 (x-check 11.146, agrees) | 1.185 (x-check 1.1947, agrees) | 5.9296 (x-check 5.9236, agrees) | 11.196 (x-check 11.196, agrees) | 31.635 (x-check 31.635, agrees) | 1.805 (x-check 1.805, agrees) | 460.69 (x-check 459.45, agrees) |
| mos_tt-cap_bcs-res_typ | 10.028 (x-check 10, agrees) | 10.051 (x-check 10, agrees) | 10.071 (x-check 10, agrees) | 10.005 (x-check 10, agrees) | 10.028 (x-check 10, agrees) | 10.047 (x-check 10, agrees) | 1.215 (x-check 1.2288, agrees) | 5.8496 (x-check 5.8428, agrees) | 10.051 (x-check 10.051, agrees) | 28.5 (x-check 28.5, agrees) | 1.7618 (x-check 1.7612, agrees) | 478.68 (x-check 477.35, agrees) |
| mos_tt-cap_bcs-res_wcs | 9.0985 (x-check 9.0695, agrees) | 9.1189 (x-check 9.0695, agrees) | 9.1362 (x-check 9.0695, agrees) | 9.0784 (x-check 9.0695, agrees) | 9.0987 (x-check 9.0695, agrees) | 9.116 (x-check 9.0695, agrees) | 1.255 (x-check 1.2595, agrees) | 5.7796 (x-check 5.7769, agrees) | 9.1189 (x-check 9.1189, agrees) | 25.942 (x-check 25.942, agrees) | 1.7249 (x-check 1.7252, agrees) | 494.21 (x-check 492.8, agrees) |
| mos_tt-cap_bcs-res_bcs | 11.17 (x-check 11.146, agrees) | 11.196 (x-check 11.146, agrees) | 11.218 (x-check 11.146, agrees) | 11.142 (x-check 11.146, agrees) | 11.168 (x-check 11.146, agrees) | 11.19 (x-check 11.146, agrees) | 1.185 (x-check 1.1947, agrees) | 5.9296 (x-check 5.9236, agrees) | 11.196 (x-check 11.196, agrees) | 31.635 (x-check 31.635, agrees) | 1.805 (x-check 1.805, agrees) | 460.69 (x-check 459.45, agrees) |
| mos_ss-cap_typ-res_typ | 9.9028 (x-check 9.9074, agrees) | 9.9295 (x-check 9.9074, agrees) | 9.9522 (x-check 9.9074, agrees) | 9.8801 (x-check 9.9074, agrees) | 9.9067 (x-check 9.9074, agrees) | 9.9293 (x-check 9.9074, agrees) | 1.325 (x-check 1.3322, agrees) | 6.4096 (x-check 6.4038, agrees) | 9.9295 (x-check 9.9295, agrees) | 27.98 (x-check 27.98, agrees) | 2.0717 (x-check 2.0722, agrees) | 438.07 (x-check 436.86, agrees) |
| mos_ss-cap_typ-res_wcs | 8.9841 (x-check 8.983, agrees) | 9.0078 (x-check 8.983, agrees) | 9.0279 (x-check 8.983, agrees) | 8.9646 (x-check 8.983, agrees) | 8.9882 (x-check 8.983, agrees) | 9.0082 (x-check 8.983, agrees) | 1.355 (x-check 1.3582, agrees) | 6.3496 (x-check 6.3446, agrees) | 9.0078 (x-check 9.0078, agrees) | 25.46 (x-check 25.46, agrees) | 2.0288 (x-check 2.0291, agrees) | 453.57 (x-check 452.28, agrees) |
| mos_ss-cap_typ-res_bcs | 11.031 (x-check 11.043, agrees) | 11.061 (x-check 11.043, agrees) | 11.087 (x-check 11.043, agrees) | 11.004 (x-check 11.043, agrees) | 11.034 (x-check 11.043, agrees) | 11.06 (x-check 11.043, agrees) | 1.295 (x-check 1.3045, agrees) | 6.4796 (x-check 6.4726, agrees) | 11.061 (x-check 11.061, agrees) | 31.07 (x-check 31.07, agrees) | 2.1208 (x-check 2.1217, agrees) | 420.1 (x-check 418.97, agrees) |
| mos_ss-cap_wcs-res_typ | 9.9028 (x-check 9.9074, agrees) | 9.9295 (x-check 9.9074, agrees) | 9.9522 (x-check 9.9074, agrees) | 9.8801 (x-check 9.9074, agrees) | 9.9067 (x-check 9.9074, agrees) | 9.9293 (x-check 9.9074, agrees) | 1.325 (x-check 1.3322, agrees) | 6.4096 (x-check 6.4038, agrees) | 9.9295 (x-check 9.9295, agrees) | 27.98 (x-check 27.98, agrees) | 2.0717 (x-check 2.0722, agrees) | 438.07 (x-check 436.86, agrees) |
| mos_ss-cap_wcs-res_wcs | 8.9841 (x-check 8.983, agrees) | 9.0078 (x-check 8.983, agrees) | 9.0279 (x-check 8.983, agrees) | 8.9646 (x-check 8.983, agrees) | 8.9882 (x-check 8.983, agrees) | 9.0082 (x-check 8.983, agrees) | 1.355 (x-check 1.3582, agrees) | 6.3496 (x-check 6.3446, agrees) | 9.0078 (x-check 9.0078, agrees) | 25.46 (x-check 25.46, agrees) | 2.0288 (x-check 2.0291, agrees) | 453.57 (x-check 452.28, agrees) |
| mos_ss-cap_wcs-res_bcs | 11.031 (x-check 11.043, agrees) | 11.061 (x-check 11.043, agrees) | 11.087 (x-check 11.043, agrees) | 11.004 (x-check 11.043, agrees) | 11.034 (x-check 11.043, agrees) | 11.06 (x-check 11.043, agrees) | 1.295 (x-check 1.3045, agrees) | 6.4796 (x-check 6.4726, agrees) | 11.061 (x-check 11.061, agrees) | 31.07 (x-check 31.07, agrees) | 2.1208 (x-check 2.1217, agrees) | 420.1 (x-check 418.97, agrees) |
| mos_ss-cap_bcs-res_typ | 9.9028 (x-check 9.9074, agrees) | 9.9295 (x-check 9.9074, agrees) | 9.9522 (x-check 9.9074, agrees) | 9.8801 (x-check 9.9074, agrees) | 9.9067 (x-check 9.9074, agrees) | 9.9293 (x-check 9.9074, agrees) | 1.325 (x-check 1.3322, agrees) | 6.4096 (x-check 6.4038, agrees) | 9.9295 (x-check 9.9295, agrees) | 27.98 (x-check 27.98, agrees) | 2.0717 (x-check 2.0722, agrees) | 438.07 (x-check 436.86, agrees) |
| mos_ss-cap_bcs-res_wcs | 8.9841 (x-check 8.983, agrees) | 9.0078 (x-check 8.983, agrees) | 9.0279 (x-check 8.983, agrees) | 8.9646 (x-check 8.983, agrees) | 8.9882 (x-check 8.983, agrees) | 9.0082 (x-check 8.983, agrees) | 1.355 (x-check 1.3582, agrees) | 6.3496 (x-check 6.3446, agrees) | 9.0078 (x-check 9.0078, agrees) | 25.46 (x-check 25.46, agrees) | 2.0288 (x-check 2.0291, agrees) | 453.57 (x-check 452.28, agrees) |
| mos_ss-cap_bcs-res_bcs | 11.031 (x-check 11.043, agrees) | 11.061 (x-check 11.043, agrees) | 11.087 (x-check 11.043, agrees) | 11.004 (x-check 11.043, agrees) | 11.034 (x-check 11.043, agrees) | 11.06 (x-check 11.043, agrees) | 1.295 (x-check 1.3045, agrees) | 6.4796 (x-check 6.4726, agrees) | 11.061 (x-check 11.061, agrees) | 31.07 (x-check 31.07, agrees) | 2.1208 (x-check 2.1217, agrees) | 420.1 (x-check 418.97, agrees) |
| mos_ff-cap_typ-res_typ | 10.087 (x-check 10.026, agrees) | 10.108 (x-check 10.026, agrees) | 10.127 (x-check 10.026, agrees) | 10.063 (x-check 10.026, agrees) | 10.084 (x-check 10.026, agrees) | 10.103 (x-check 10.026, agrees) | 1.192 (x-check 1.187, agrees) | 5.2496 (x-check 5.2442, agrees) | 10.108 (x-check 10.108, agrees) | 28.855 (x-check 28.855, agrees) | 1.62 (x-check 1.6197, agrees) | 518.43 (x-check 516.98, agrees) |
| mos_ff-cap_typ-res_wcs | 9.1542 (x-check 9.0934, agrees) | 9.1729 (x-check 9.0934, agrees) | 9.1896 (x-check 9.0934, agrees) | 9.1336 (x-check 9.0934, agrees) | 9.1523 (x-check 9.0934, agrees) | 9.1689 (x-check 9.0934, agrees) | 1.202 (x-check 1.1891, agrees) | 5.1496 (x-check 5.1438, agrees) | 9.1729 (x-check 9.1729, agrees) | 26.28 (x-check 26.28, agrees) | 1.608 (x-check 1.608, agrees) | 533.9 (x-check 532.36, agrees) |
| mos_ff-cap_typ-res_bcs | 11.233 (x-check 11.173, agrees) | 11.256 (x-check 11.173, agrees) | 11.277 (x-check 11.173, agrees) | 11.205 (x-check 11.173, agrees) | 11.228 (x-check 11.173, agrees) | 11.249 (x-check 11.173, agrees) | 1.192 (x-check 1.1835, agrees) | 5.3696 (x-check 5.3622, agrees) | 11.256 (x-check 11.256, agrees) | 32.011 (x-check 32.011, agrees) | 1.6435 (x-check 1.6436, agrees) | 500.52 (x-check 499.17, agrees) |
| mos_ff-cap_wcs-res_typ | 10.087 (x-check 10.026, agrees) | 10.108 (x-check 10.026, agrees) | 10.127 (x-check 10.026, agrees) | 10.063 (x-check 10.026, agrees) | 10.084 (x-check 10.026, agrees) | 10.103 (x-check 10.026, agrees) | 1.192 (x-check 1.187, agrees) | 5.2496 (x-check 5.2442, agrees) | 10.108 (x-check 10.108, agrees) | 28.855 (x-check 28.855, agrees) | 1.62 (x-check 1.6197, agrees) | 518.43 (x-check 516.98, agrees) |
| mos_ff-cap_wcs-res_wcs | 9.1542 (x-check 9.0934, agrees) | 9.1729 (x-check 9.0934, agrees) | 9.1896 (x-check 9.0934, agrees) | 9.1336 (x-check 9.0934, agrees) | 9.1523 (x-check 9.0934, agrees) | 9.1689 (x-check 9.0934, agrees) | 1.202 (x-check 1.1891, agrees) | 5.1496 (x-check 5.1438, agrees) | 9.1729 (x-check 9.1729, agrees) | 26.28 (x-check 26.28, agrees) | 1.608 (x-check 1.608, agrees) | 533.9 (x-check 532.36, agrees) |
| mos_ff-cap_wcs-res_bcs | 11.233 (x-check 11.173, agrees) | 11.256 (x-check 11.173, agrees) | 11.277 (x-check 11.173, agrees) | 11.205 (x-check 11.173, agrees) | 11.228 (x-check 11.173, agrees) | 11.249 (x-check 11.173, agrees) | 1.192 (x-check 1.1835, agrees) | 5.3696 (x-check 5.3622, agrees) | 11.256 (x-check 11.256, agrees) | 32.011 (x-check 32.011, agrees) | 1.6435 (x-check 1.6436, agrees) | 500.52 (x-check 499.17, agrees) |
| mos_ff-cap_bcs-res_typ | 10.087 (x-check 10.026, agrees) | 10.108 (x-check 10.026, agrees) | 10.127 (x-check 10.026, agrees) | 10.063 (x-check 10.026, agrees) | 10.084 (x-check 10.026, agrees) | 10.103 (x-check 10.026, agrees) | 1.192 (x-check 1.187, agrees) | 5.2496 (x-check 5.2442, agrees) | 10.108 (x-check 10.108, agrees) | 28.855 (x-check 28.855, agrees) | 1.62 (x-check 1.6197, agrees) | 518.43 (x-check 516.98, agrees) |
| mos_ff-cap_bcs-res_wcs | 9.1542 (x-check 9.0934, agrees) | 9.1729 (x-check 9.0934, agrees) | 9.1896 (x-check 9.0934, agrees) | 9.1336 (x-check 9.0934, agrees) | 9.1523 (x-check 9.0934, agrees) | 9.1689 (x-check 9.0934, agrees) | 1.202 (x-check 1.1891, agrees) | 5.1496 (x-check 5.1438, agrees) | 9.1729 (x-check 9.1729, agrees) | 26.28 (x-check 26.28, agrees) | 1.608 (x-check 1.608, agrees) | 533.9 (x-check 532.36, agrees) |
| mos_ff-cap_bcs-res_bcs | 11.233 (x-check 11.173, agrees) | 11.256 (x-check 11.173, agrees) | 11.277 (x-check 11.173, agrees) | 11.205 (x-check 11.173, agrees) | 11.228 (x-check 11.173, agrees) | 11.249 (x-check 11.173, agrees) | 1.192 (x-check 1.1835, agrees) | 5.3696 (x-check 5.3622, agrees) | 11.256 (x-check 11.256, agrees) | 32.011 (x-check 32.011, agrees) | 1.6435 (x-check 1.6436, agrees) | 500.52 (x-check 499.17, agrees) |
| mos_sf-cap_typ-res_typ | 9.9774 (x-check 9.954, agrees) | 10.001 (x-check 9.954, agrees) | 10.021 (x-check 9.954, agrees) | 9.9541 (x-check 9.954, agrees) | 9.9773 (x-check 9.954, agrees) | 9.9971 (x-check 9.954, agrees) | 1.255 (x-check 1.2551, agrees) | 5.8496 (x-check 5.8398, agrees) | 10.001 (x-check 10.001, agrees) | 28.409 (x-check 28.409, agrees) | 1.7999 (x-check 1.7994, agrees) | 459.03 (x-check 457.7, agrees) |
| mos_sf-cap_typ-res_wcs | 9.0519 (x-check 9.0263, agrees) | 9.0726 (x-check 9.0263, agrees) | 9.0902 (x-check 9.0263, agrees) | 9.0318 (x-check 9.0263, agrees) | 9.0525 (x-check 9.0263, agrees) | 9.07 (x-check 9.0263, agrees) | 1.275 (x-check 1.2817, agrees) | 5.8096 (x-check 5.8021, agrees) | 9.0726 (x-check 9.0726, agrees) | 25.861 (x-check 25.861, agrees) | 1.7585 (x-check 1.759, agrees) | 474.55 (x-check 473.13, agrees) |
| mos_sf-cap_typ-res_bcs | 11.114 (x-check 11.093, agrees) | 11.14 (x-check 11.093, agrees) | 11.163 (x-check 11.093, agrees) | 11.086 (x-check 11.093, agrees) | 11.113 (x-check 11.093, agrees) | 11.135 (x-check 11.093, agrees) | 1.225 (x-check 1.2268, agrees) | 5.8896 (x-check 5.8891, agrees) | 11.14 (x-check 11.14, agrees) | 31.532 (x-check 31.532, agrees) | 1.8476 (x-check 1.8478, agrees) | 441.05 (x-check 439.8, agrees) |
| mos_sf-cap_wcs-res_typ | 9.9774 (x-check 9.954, agrees) | 10.001 (x-check 9.954, agrees) | 10.021 (x-check 9.954, agrees) | 9.9541 (x-check 9.954, agrees) | 9.9773 (x-check 9.954, agrees) | 9.9971 (x-check 9.954, agrees) | 1.255 (x-check 1.2551, agrees) | 5.8496 (x-check 5.8398, agrees) | 10.001 (x-check 10.001, agrees) | 28.409 (x-check 28.409, agrees) | 1.7999 (x-check 1.7994, agrees) | 459.03 (x-check 457.7, agrees) |
| mos_sf-cap_wcs-res_wcs | 9.0519 (x-check 9.0263, agrees) | 9.0726 (x-check 9.0263, agrees) | 9.0902 (x-check 9.0263, agrees) | 9.0318 (x-check 9.0263, agrees) | 9.0525 (x-check 9.0263, agrees) | 9.07 (x-check 9.0263, agrees) | 1.275 (x-check 1.2817, agrees) | 5.8096 (x-check 5.8021, agrees) | 9.0726 (x-check 9.0726, agrees) | 25.861 (x-check 25.861, agrees) | 1.7585 (x-check 1.759, agrees) | 474.55 (x-check 473.13, agrees) |
| mos_sf-cap_wcs-res_bcs | 11.114 (x-check 11.093, agrees) | 11.14 (x-check 11.093, agrees) | 11.163 (x-check 11.093, agrees) | 11.086 (x-check 11.093, agrees) | 11.113 (x-check 11.093, agrees) | 11.135 (x-check 11.093, agrees) | 1.225 (x-check 1.2268, agrees) | 5.8896 (x-check 5.8891, agrees) | 11.14 (x-check 11.14, agrees) | 31.532 (x-check 31.532, agrees) | 1.8476 (x-check 1.8478, agrees) | 441.05 (x-check 439.8, agrees) |
| mos_sf-cap_bcs-res_typ | 9.9774 (x-check 9.954, agrees) | 10.001 (x-check 9.954, agrees) | 10.021 (x-check 9.954, agrees) | 9.9541 (x-check 9.954, agrees) | 9.9773 (x-check 9.954, agrees) | 9.9971 (x-check 9.954, agrees) | 1.255 (x-check 1.2551, agrees) | 5.8496 (x-check 5.8398, agrees) | 10.001 (x-check 10.001, agrees) | 28.409 (x-check 28.409, agrees) | 1.7999 (x-check 1.7994, agrees) | 459.03 (x-check 457.7, agrees) |
| mos_sf-cap_bcs-res_wcs | 9.0519 (x-check 9.0263, agrees) | 9.0726 (x-check 9.0263, agrees) | 9.0902 (x-check 9.0263, agrees) | 9.0318 (x-check 9.0263, agrees) | 9.0525 (x-check 9.0263, agrees) | 9.07 (x-check 9.0263, agrees) | 1.275 (x-check 1.2817, agrees) | 5.8096 (x-check 5.8021, agrees) | 9.0726 (x-check 9.0726, agrees) | 25.861 (x-check 25.861, agrees) | 1.7585 (x-check 1.759, agrees) | 474.55 (x-check 473.13, agrees) |
| mos_sf-cap_bcs-res_bcs | 11.114 (x-check 11.093, agrees) | 11.14 (x-check 11.093, agrees) | 11.163 (x-check 11.093, agrees) | 11.086 (x-check 11.093, agrees) | 11.113 (x-check 11.093, agrees) | 11.135 (x-check 11.093, agrees) | 1.225 (x-check 1.2268, agrees) | 5.8896 (x-check 5.8891, agrees) | 11.14 (x-check 11.14, agrees) | 31.532 (x-check 31.532, agrees) | 1.8476 (x-check 1.8478, agrees) | 441.05 (x-check 439.8, agrees) |
| mos_fs-cap_typ-res_typ | 10.045 (x-check 10.013, agrees) | 10.067 (x-check 10.013, agrees) | 10.087 (x-check 10.013, agrees) | 10.022 (x-check 10.013, agrees) | 10.044 (x-check 10.013, agrees) | 10.063 (x-check 10.013, agrees) | 1.052 (x-check 1.0023, agrees) | 5.8796 (x-check 5.8741, agrees) | 10.067 (x-check 10.067, agrees) | 28.503 (x-check 28.503, agrees) | 1.7341 (x-check 1.7334, agrees) | 498.18 (x-check 496.85, agrees) |
| mos_fs-cap_typ-res_wcs | 9.1142 (x-check 9.0809, agrees) | 9.1344 (x-check 9.0809, agrees) | 9.1516 (x-check 9.0809, agrees) | 9.0942 (x-check 9.0809, agrees) | 9.1143 (x-check 9.0809, agrees) | 9.1314 (x-check 9.0809, agrees) | 0.9896 (x-check 0.97249, agrees) | 5.7796 (x-check 5.7753, agrees) | 9.1344 (x-check 9.1344, agrees) | 25.943 (x-check 25.943, agrees) | 1.7051 (x-check 1.7055, agrees) | 513.66 (x-check 512.26, agrees) |
| mos_fs-cap_typ-res_bcs | 11.187 (x-check 11.159, agrees) | 11.213 (x-check 11.159, agrees) | 11.235 (x-check 11.159, agrees) | 11.16 (x-check 11.159, agrees) | 11.185 (x-check 11.159, agrees) | 11.207 (x-check 11.159, agrees) | 1.122 (x-check 1.0907, agrees) | 5.9996 (x-check 5.9922, agrees) | 11.213 (x-check 11.213, agrees) | 31.639 (x-check 31.639, agrees) | 1.7688 (x-check 1.7694, agrees) | 480.22 (x-check 479, agrees) |
| mos_fs-cap_wcs-res_typ | 10.045 (x-check 10.013, agrees) | 10.067 (x-check 10.013, agrees) | 10.087 (x-check 10.013, agrees) | 10.022 (x-check 10.013, agrees) | 10.044 (x-check 10.013, agrees) | 10.063 (x-check 10.013, agrees) | 1.052 (x-check 1.0023, agrees) | 5.8796 (x-check 5.8741, agrees) | 10.067 (x-check 10.067, agrees) | 28.503 (x-check 28.503, agrees) | 1.7341 (x-check 1.7334, agrees) | 498.18 (x-check 496.85, agrees) |
| mos_fs-cap_wcs-res_wcs | 9.1142 (x-check 9.0809, agrees) | 9.1344 (x-check 9.0809, agrees) | 9.1516 (x-check 9.0809, agrees) | 9.0942 (x-check 9.0809, agrees) | 9.1143 (x-check 9.0809, agrees) | 9.1314 (x-check 9.0809, agrees) | 0.9896 (x-check 0.97249, agrees) | 5.7796 (x-check 5.7753, agrees) | 9.1344 (x-check 9.1344, agrees) | 25.943 (x-check 25.943, agrees) | 1.7051 (x-check 1.7055, agrees) | 513.66 (x-check 512.26, agrees) |
| mos_fs-cap_wcs-res_bcs | 11.187 (x-check 11.159, agrees) | 11.213 (x-check 11.159, agrees) | 11.235 (x-check 11.159, agrees) | 11.16 (x-check 11.159, agrees) | 11.185 (x-check 11.159, agrees) | 11.207 (x-check 11.159, agrees) | 1.122 (x-check 1.0907, agrees) | 5.9996 (x-check 5.9922, agrees) | 11.213 (x-check 11.213, agrees) | 31.639 (x-check 31.639, agrees) | 1.7688 (x-check 1.7694, agrees) | 480.22 (x-check 479, agrees) |
| mos_fs-cap_bcs-res_typ | 10.045 (x-check 10.013, agrees) | 10.067 (x-check 10.013, agrees) | 10.087 (x-check 10.013, agrees) | 10.022 (x-check 10.013, agrees) | 10.044 (x-check 10.013, agrees) | 10.063 (x-check 10.013, agrees) | 1.052 (x-check 1.0023, agrees) | 5.8796 (x-check 5.8741, agrees) | 10.067 (x-check 10.067, agrees) | 28.503 (x-check 28.503, agrees) | 1.7341 (x-check 1.7334, agrees) | 498.18 (x-check 496.85, agrees) |
| mos_fs-cap_bcs-res_wcs | 9.1142 (x-check 9.0809, agrees) | 9.1344 (x-check 9.0809, agrees) | 9.1516 (x-check 9.0809, agrees) | 9.0942 (x-check 9.0809, agrees) | 9.1143 (x-check 9.0809, agrees) | 9.1314 (x-check 9.0809, agrees) | 0.9896 (x-check 0.97249, agrees) | 5.7796 (x-check 5.7753, agrees) | 9.1344 (x-check 9.1344, agrees) | 25.943 (x-check 25.943, agrees) | 1.7051 (x-check 1.7055, agrees) | 513.66 (x-check 512.26, agrees) |
| mos_fs-cap_bcs-res_bcs | 11.187 (x-check 11.159, agrees) | 11.213 (x-check 11.159, agrees) | 11.235 (x-check 11.159, agrees) | 11.16 (x-check 11.159, agrees) | 11.185 (x-check 11.159, agrees) | 11.207 (x-check 11.159, agrees) | 1.122 (x-check 1.0907, agrees) | 5.9996 (x-check 5.9922, agrees) | 11.213 (x-check 11.213, agrees) | 31.639 (x-check 31.639, agrees) | 1.7688 (x-check 1.7694, agrees) | 480.22 (x-check 479, agrees) |
| worst | low 8.9841 at mos_ss-cap_typ-res_wcs; high 11.233 at mos_ff-cap_typ-res_bcs | low 9.0078 at mos_ss-cap_typ-res_wcs; high 11.256 at mos_ff-cap_typ-res_bcs | low 9.0279 at mos_ss-cap_typ-res_wcs; high 11.277 at mos_ff-cap_typ-res_bcs | low 8.9646 at mos_ss-cap_typ-res_wcs; high 11.205 at mos_ff-cap_typ-res_bcs | low 8.9882 at mos_ss-cap_typ-res_wcs; high 11.228 at mos_ff-cap_typ-res_bcs | low 9.0082 at mos_ss-cap_typ-res_wcs; high 11.249 at mos_ff-cap_typ-res_bcs | high 1.355 at mos_ss-cap_typ-res_wcs | high 6.4796 at mos_ss-cap_typ-res_bcs | low 9.0078 at mos_ss-cap_typ-res_wcs; high 11.256 at mos_ff-cap_typ-res_bcs | high 32.011 at mos_ff-cap_typ-res_bcs | high 2.1208 at mos_ss-cap_typ-res_bcs | low 420.1 at mos_ss-cap_typ-res_bcs |

## Sign-off verdicts

| step | verdict | report |
|---|---|---|
| DRC | pass | DRC: 0 errors |
| LVS | pass | LVS: netlists match, port order as declared |
| PEX | pass | PEX: route magic RC: extresist |
| GUARDRING | pass | guard ring: closed, contacted, every device inside, on its net |

## Layout

![iref layout](iref_layout.png)

