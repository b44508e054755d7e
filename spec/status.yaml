# Status of every id of the specification, read by oxstep/unmet.py (`make unmet`).
#   status: not built | partial | built
#   exists: what is there now;  reason: why the row is not met (needed unless built)
#   evidence: build outputs that must all pass for a 'built' row to count as met
#     {check: <block>}  build/<block>/check.json pass (figures at every corner run, DRC, LVS, PEX)
#     {drc: <block>} {lvs: <block>} {pex: <block>}  that gate's report
#     {gds: <block>}    build/<block>/<block>.gds exists
#     {fault: <id>, block: <b>, check: <step>}  build/faults/<b>/<id>.json caught true by that
#       step for its planted reason, of the patch blocks/<b>/faults.yaml names now
#     alone: true (F7, F8, 'LVS alone'): the record's steps also show DRC and the figure check
#       run on the faulty copy and passing
#   out_of_reach: {analysis, attempts: [three or more], best}: only after analysis and three
#     recorded attempts; such a row stays on the list. None is out of reach now.
# blocks.<block>.<figure>: {tried, reason} shown beside a block figure that misses its limit.
ids:
  B1:
    status: built
    exists: "blocks/iref: sizing from measured device tables, netlists, benches (R3, R4, zero state, compliance), layout in a guard ring, DRC, guard-ring rule, LVS, PEX; planted faults"
    evidence: [{check: iref}, {fault: output2_mirror_ratio_halved, block: iref, check: check},
               {fault: rppd_one_grid_step_wider_in_layout, block: iref, check: lvs, alone: true}]
  B2:
    status: built
    exists: "blocks/ota: sizing, netlists, benches, layout, DRC, LVS, PEX"
    evidence: [{check: ota}]
  B3:
    status: partial
    exists: "blocks/biquad: Fleischer-Laker sizing with the Table 3.10 known answer, capacitors as whole counts of one 3.04 um unit cell (CJ4 = 11 cells), the schematic netlist (two B2 OTAs, capacitor array, transmission-gate switches, non-overlapping phases and drivers at transistor level), THD/SFDR/images/amplitude/supply/non-overlap benches run with B4 by d_cosim, every corner run on the schematic; laid out whole (blocks/biquad/layout.py: the engine's MOS rows, both OTAs as block ota's cell, the common-centroid array of oxstep.caparray), full DRC with antenna rules, the array rule (capgate), LVS with no black box, Magic R+C extraction"
    reason: "the benches are not run on the extracted netlist in the flow yet (block.yaml views: [schematic, layout]). A first extracted run crashed when B4's model was rewritten under it (fixed: cosim moves a new file into place); measured since on the R+C netlist (646 cmim cells, 436 MOS, 6092 parasitic C, 2245 R): the default sparse solver spends 9.2 ms a Newton iteration factoring the resistor networks (0.09 ms on the schematic), so the short THD bench would take about 23 core-minutes; with KLU (now in the benches' extracted form) 6.2 core-minutes for the THD bench and 2.3 for the clocks bench, the same timepoints, waveforms within 0.5 uV to 3 us. One extracted run (pexsim, short form, mos_tt, on fdee745 with the KLU option that ff7142d then committed) took 6.0 min of wall time for both benches and failed the THD bench's settle rule: period-to-period residual 1.1e-2 of A1 over the window against 3e-4, the listed start being the schematic's steady state and the extracted circuit's about 1 % away (see the parasitics below); not yet run at the other CI corners and not gated. Extracted capacitance (Magic C run) at each virtual ground about 600 fF (g1p 599.5, of it 218.3 to g1n and 165.0 to vss; g2p 488.4) and 41.5 fF from g1p to v1p beside CD (3.9 % of CD): the OTA budget's 30 fF estimate is far off; with the extracted totals the OTA budget's need becomes UGF 15.1 MHz (limit 17.2) and gain 62.1 dB, above the OTA's first limit 61.6 dB (measured 62.39 to 63.20 dB over 45 corners at 5936263). R2 at four settings and A2 not built. Area 436.06 x 216.80 um = 0.0945 mm2, more than R6's 0.06 mm2 for the whole subsystem"
    evidence: [{drc: biquad}, {lvs: biquad}, {pex: biquad}, {capgate: biquad}]
  B4:
    status: built
    exists: "blocks/seq: RTL, Icarus self-checking testbench, Verilator model for d_cosim in B3's benches, planted wrong sequence"
    evidence: [{check: seq}, {fault: wrong_sequence, block: seq, check: rtl}]
  B5: {status: not built, reason: "subsystem bench not started (needs B1, B3, B4)"}

  L1:
    status: built
    exists: "B1, B2 and B3 laid out with klayout.db scripts"
    evidence: [{gds: iref}, {gds: ota}, {gds: biquad}]
  L2:
    status: built
    exists: "B3's array (oxstep.caparray): one unit cell, every group's centroid at the centre (odd counts: one cell in the middle row, x within 0.1 pitch), mirrored halves, a complete ring of dummies on vss; the array rule oxstep.capgate judges it on the GDS"
    evidence: [{capgate: biquad}]
  L3:
    status: built
    exists: "B1 inside a closed substrate-tie ring on vss; the guard-ring rule (oxstep/guardring.py) is a gate of its own"
    evidence: [{guardring: iref}]
  L4:
    status: built
    exists: "DRC of B1, B2 and B3 on the kit's full deck: main, extra and antenna rules (density and fill left to a finished tile)"
    evidence: [{drc: iref}, {drc: ota}, {drc: biquad}]
  L5:
    status: built
    exists: "LVS of B1, B2 and B3 with pins, device sizes (rppd's w, l, b; cap_cmim A, P and cell count) and the port-order check; B3's two OTAs matched as block ota's cell (no black box)"
    evidence: [{lvs: iref}, {lvs: ota}, {lvs: biquad}]
  L6:
    status: built
    exists: "Magic R+C extraction of B1, B2 and B3, the report naming the route that ran"
    evidence: [{pex: iref}, {pex: ota}, {pex: biquad}]
  L7: {status: not built, reason: "no top-level bench yet (needs B5)"}

  R1:
    status: partial
    exists: "blocks/biquad thd_db on the schematic (ideal 10 uA bias, B4 by d_cosim): the short form (4 periods) at the 3 CI corners in CI; the full form (the specification's 16 periods) at the 3 CI corners by the tests' committed samples, all 45 when make has run (blocks/biquad/datasheet.md names its run)"
    reason: "B3's THD is judged on B3 alone with ideal bias sources: not yet with B1's bias in the subsystem (B5) nor on the extracted netlist (L7, A1; B3's extracted benches are not run, see B3). With the capacitors as whole cells (CJ4 = 11) the weight rounding alone gives -73.5 dB (the design's equations); the schematic short form at mos_tt read -73.4 dB. CI runs 3 of 45 corners in the short form. Before the whole cells, the full form (make flow BLOCK=biquad FORM=full at 836999a, blocks/biquad/datasheet.md) gave figures at 36 of 45 corners (THD at most -91.5 dB); at the 9 mos_sf corners the run fails its settle rule: the tone is periodic to 2e-6 of A1 by clock 176, then a disturbance at clock 194 (the output common mode steps by about 3 mV) leaves a period-to-period residual of 1.1e-4 to 1.5e-4 of A1 over the window against 1e-4; the same clock at step caps of 8, 10 and 12 ns (so not the integration's), cause not found; THD of those runs' windows -96 to -101 dB, not judged"
  R2:
    status: partial
    exists: "blocks/biquad amplitude_v against k0 Vref at one setting (R1's level), schematic; k0 from the design's unit-cell counts and the four Vref settings fixed in blocks/biquad/datasheet.yaml"
    reason: "the amplitude is judged at one of the four Vref settings, on the schematic only: the four settings and the extracted netlist need B5's bench; CI runs 3 of 45 corners"
  R3:
    status: built
    exists: "blocks/iref figures iout1/iout2 at 1.08, 1.2 and 1.32 V against the design value, every corner, schematic and extracted"
    evidence: [{check: iref}]
  R4:
    status: built
    exists: "blocks/iref figures startup_us_ramp1us and startup_us_ramp10us, every corner, schematic and extracted; the start-up fault is a known miss (blocks/iref/faults.yaml)"
    evidence: [{check: iref}]
  R5: {status: not built, reason: "total supply current needs B1 and B3 laid out"}
  R6: {status: not built, reason: "area needs the top-level layout"}
  S1:
    status: partial
    exists: "blocks/biquad: thd_db printed against -60 dB (stretch, gating nothing) at every corner run, schematic"
    reason: "stretch: not yet on the subsystem (B5) or the extracted netlist"
  S2:
    status: partial
    exists: "blocks/biquad: sfdr_db printed against 62 dB (stretch, gating nothing) at every corner run, schematic"
    reason: "stretch: not yet on the subsystem (B5) or the extracted netlist"

  A1: {status: not built, reason: "needs the extracted subsystem output (B5)"}
  A2: {status: not built, reason: "signature check not written; needs the generator's output"}
  A3: {status: not built, reason: "Monte Carlo of THD needs B3 and B5"}

  F1:
    status: built
    exists: "patch under tests/cases/faults/biquad: the k = 2 step-weight capacitor drawn at twice its ratio (THD at the typical corner)"
    evidence: [{fault: F1, block: biquad, check: check}]
  F2: {status: not built, reason: "one of B1's bias mirrors halved must slow an OTA of B3 enough to break THD: it needs B1's currents in B3's bench, the subsystem (B5); B3's own benches bias the OTAs from ideal sources"}
  F3:
    status: built
    exists: "patches under tests/cases/faults: the outputs shorted in the layout of the OTA and of the biquad"
    evidence: [{fault: F3, block: ota, check: lvs}, {fault: F3, block: biquad, check: lvs}]
  F4:
    status: built
    exists: "patches under tests/cases/faults: two CMFB capacitors of the OTA and two cells of the biquad's array closer than the MIM spacing rule"
    evidence: [{fault: F4, block: ota, check: drc}, {fault: F4, block: biquad, check: drc}]
  F5:
    status: built
    exists: "patch under tests/cases/faults: the OTA's input pair mis-sized"
    evidence: [{fault: F5, block: ota, check: check}]
  F6:
    status: built
    exists: "patch under tests/cases/faults: a net opened in the OTA layout"
    evidence: [{fault: F6, block: ota, check: lvs}]
  F7:
    status: built
    exists: "patch under tests/cases/faults: one device one grid step past the LVS tolerance"
    evidence: [{fault: F7, block: ota, check: lvs, alone: true}]
  F8:
    status: built
    exists: "patch under tests/cases/faults: two ports swapped in the .subckt line"
    evidence: [{fault: F8, block: ota, check: lvs, alone: true}]

  P1: {status: not built, reason: "next phase"}
  P2: {status: not built, reason: "next phase"}
  P3: {status: not built, reason: "next phase"}

blocks:
  iref: {}
  ota: {}
  biquad: {}
  seq: {}
