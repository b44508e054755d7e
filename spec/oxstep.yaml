# The project's copy of the specification's ids, limits, corners, supplies and conditions.
# Source: the OXSTEP specification (its limits never change). tests/test_spec_copy.py parses the
# specification with oxstep/specfile.py and fails on any difference from this file.
# Senses: max = value <= limit; min = value >= limit; within = |relative deviation| <= limit.
# R4 'within 20 µs' is a time bound after the ramp's end: sense max.
# Units in ASCII: us = µs, uA = µA, mm2 = mm².
source: the OXSTEP specification (kept beside this repository; oxstep/specfile.py names the file)

supply: {vdd_v: 1.2}
temperature_c: 27

corners:
  cornerMOSlv: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
  cornerCAP: [cap_typ, cap_wcs, cap_bcs]
  cornerRES: [res_typ, res_wcs, res_bcs]
  count: 45
# the three corners CI runs (the typical one and two extreme ones)
ci_corners:
  - [mos_tt, cap_typ, res_typ]
  - [mos_ss, cap_wcs, res_wcs]
  - [mos_ff, cap_bcs, res_bcs]

conditions:
  R1: {fclk_mhz: 1.6, amplitude_v_peak_diff: 0.4, thd_harmonics: [2, 8], min_output_periods: 16}
  R2: {vref_settings: 4, vref_span_of_r1_level: [0.25, 1], tolerance_pct: 3}
  R3: {supplies_v: [1.08, 1.2, 1.32]}
  R4: {ramp_to_v: 1.2, ramps_us: [1, 10], band_pct: 5}
  R5: {supply_v: 1.2}
  A2: {tolerance_pct: 10, harmonics: [1, 7], fft_threshold_dbc: -80, signature_limit_dbc: -70}
  A3: {runs: 30, corner: typical}

ids:
  # 2. Blocks of the first release
  B1: {kind: block, text: "constant-gm current reference with start-up, distributing cascoded bias currents to the amplifiers"}
  B2: {kind: block, text: "fully differential OTA with switched-capacitor common-mode feedback"}
  B3: {kind: block, text: "the stepped-input biquad (capacitor array, switches, two B2 amplifiers)"}
  B4: {kind: block, text: "step sequencer and clock divider, modelled with XSPICE digital models, or with d_cosim and Verilator, inside the same ngspice run; its RTL is checked stand-alone with Icarus Verilog"}
  B5: {kind: block, text: "the subsystem: B1 + B3 + B4 in one top-level bench, run on schematic and on extracted netlists"}
  # 3. Layout
  L1: {kind: layout, text: "B1, B2 and B3 are laid out whole with `klayout.db` scripts and SG13_dev PCells"}
  L2: {kind: layout, text: "the capacitor array is placed common-centroid with dummies"}
  L3: {kind: layout, text: "the reference has a guard ring, checked by a layout rule"}
  L4: {kind: layout, text: "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)"}
  L5: {kind: layout, text: "each layout matches its schematic in LVS with pins and device sizes: no property errors, no black box of own cells"}
  L6: {kind: layout, text: "parasitic R and C are extracted with Magic and the kit's tech file; the report names the route that ran"}
  L7: {kind: layout, text: "the top-level bench re-runs the subsystem on the extracted netlist, and each block meets its figures after extraction"}
  # 4. Figures (binding, at 1.2 V, 27 C, all 45 corners)
  R1:
    kind: figure
    text: "THD at 0.4 V peak differential output, fclk = 1.6 MHz"
    limit: {sense: max, value: -50, unit: dB, text: "at most -50 dB"}
  R2:
    kind: figure
    text: "output amplitude against the ideal Vref scaling, at four Vref settings"
    limit: {sense: within, value: 3, unit: "%", text: "within 3 %"}
  R3:
    kind: figure
    text: "reference current over corners and a 1.08 V to 1.32 V supply"
    limit: {sense: within, value: 15, unit: "%", text: "within ±15 %"}
  R4:
    kind: figure
    text: "reference start-up, in all corners, after the supply ramp"
    limit: {sense: max, value: 20, unit: us, text: "within 20 µs"}
  R5:
    kind: figure
    text: "total supply current"
    limit: {sense: max, value: 400, unit: uA, text: "at most 400 µA"}
  R6:
    kind: figure
    text: "area"
    limit: {sense: max, value: 0.06, unit: mm2, text: "at most 0.06 mm²"}
  # Stretch (measured and printed, gating nothing)
  S1:
    kind: stretch
    text: "THD"
    limit: {sense: max, value: -60, unit: dB, text: "at most -60 dB"}
  S2:
    kind: stretch
    text: "spurious-free range"
    limit: {sense: min, value: 62, unit: dB, text: "at least 62 dB"}
  # 5. Acceptance
  A1: {kind: acceptance, text: "coherent FFTs of the extracted output meet the table"}
  A2: {kind: acceptance, text: "an independent check reproduces the harmonic amplitudes within 10 %: it applies the thesis's square-wave signatures (On-chip Characterization of Analog Periodic Signals §4.3 A), adding and subtracting the samples per SQk with N a multiple of 8k, and gives zero for the fundamental's missing quadrature when the phase is known"}
  A3: {kind: acceptance, text: "a fixed-seed Monte Carlo of 30 runs keeps THD inside the limit"}
  # 6. Planted faults
  F1: {kind: fault, text: "one step-weight capacitor doubled", caught_by: "THD (R1)"}
  F2: {kind: fault, text: "one bias mirror ratio halved", caught_by: "THD (R1), through slow settling"}
  F3: {kind: fault, text: "a shorted output pair in the layout", caught_by: "LVS"}
  F4: {kind: fault, text: "a capacitor-spacing cut", caught_by: "DRC"}
  F5: {kind: fault, text: "a key device mis-sized", caught_by: "the figure check"}
  F6: {kind: fault, text: "a net opened in the layout", caught_by: "LVS"}
  F7: {kind: fault, text: "one device's W or L just past the LVS setup's tolerance", caught_by: "LVS alone"}
  F8: {kind: fault, text: "two ports swapped in a subcircuit line", caught_by: "LVS alone"}
  # 7. Next phase (listed as not built until built)
  P1: {kind: next_phase, text: "the thesis's evaluator at transistor level: a modulated integrator with up/down counters, whose signatures are checked against the generator's spectrum"}
  P2: {kind: next_phase, text: "a tuned OTA-C variant of the generator"}
  P3: {kind: next_phase, text: "a full test tile with pads"}
