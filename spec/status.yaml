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
    exists: "blocks/biquad: Fleischer-Laker sizing with the Table 3.10 known answer, unit capacitor from kT/C and matching, the schematic netlist (two B2 OTAs, capacitor array, transmission-gate switches, non-overlapping phases and drivers at transistor level), THD/SFDR/images/amplitude/supply/non-overlap benches run with B4 by d_cosim, every corner run on the schematic"
    reason: "schematic only: no layout, DRC, LVS or extraction; the extracted figures, R2 at four settings and A2 not built"
  B4:
    status: built
    exists: "blocks/seq: RTL, Icarus self-checking testbench, Verilator model for d_cosim in B3's benches, planted wrong sequence"
    evidence: [{check: seq}, {fault: wrong_sequence, block: seq, check: rtl}]
  B5: {status: not built, reason: "subsystem bench not started (needs B1, B3, B4)"}

  L1:
    status: partial
    exists: "B1 and B2 laid out with klayout.db scripts"
    reason: "B3 not laid out yet (schematic only)"
    evidence: [{gds: iref}, {gds: ota}]
  L2: {status: not built, reason: "B3's capacitor array is not laid out yet (schematic only)"}
  L3:
    status: built
    exists: "B1 inside a closed substrate-tie ring on vss; the guard-ring rule (oxstep/guardring.py) is a gate of its own"
    evidence: [{guardring: iref}]
  L4:
    status: partial
    exists: "DRC of B1 and B2 on the kit's full deck: main, extra and antenna rules (density and fill left to a finished tile)"
    reason: "B3 not laid out yet (schematic only)"
    evidence: [{drc: iref}, {drc: ota}]
  L5:
    status: partial
    exists: "LVS of B1 and B2 with pins, device sizes (rppd's w, l, b) and the port-order check"
    reason: "B3 not laid out yet (schematic only)"
    evidence: [{lvs: iref}, {lvs: ota}]
  L6:
    status: partial
    exists: "Magic extraction of B1 and B2"
    reason: "B3 not laid out yet (schematic only)"
    evidence: [{pex: iref}, {pex: ota}]
  L7: {status: not built, reason: "no top-level bench yet (needs B5)"}

  R1:
    status: partial
    exists: "blocks/biquad thd_db on the schematic (ideal 10 uA bias, B4 by d_cosim): the short form (4 periods) at the 3 CI corners in CI; the full form (the specification's 16 periods) at the 3 CI corners by the tests' committed samples, all 45 when make has run (blocks/biquad/datasheet.md names its run)"
    reason: "B3's THD is judged on B3 alone with ideal bias sources: not yet with B1's bias in the subsystem (B5) nor on the extracted netlist (L7, A1). CI runs 3 of 45 corners in the short form. The full form (make flow BLOCK=biquad FORM=full at 836999a, blocks/biquad/datasheet.md) gave figures at 36 of 45 corners (THD at most -91.5 dB); at the 9 mos_sf corners the run fails its settle rule: the tone is periodic to 2e-6 of A1 by clock 176, then a disturbance at clock 194 (the output common mode steps by about 3 mV) leaves a period-to-period residual of 1.1e-4 to 1.5e-4 of A1 over the window against 1e-4; the same clock at step caps of 8, 10 and 12 ns (so not the integration's), cause not found; THD of those runs' windows -96 to -101 dB, not judged"
  R2:
    status: partial
    exists: "blocks/biquad amplitude_v against k0 Vref at one setting (R1's level), schematic; k0 from the design's ideal ratios and the four Vref settings fixed in blocks/biquad/datasheet.yaml"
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
    exists: "patch under tests/cases/faults: OTA outputs shorted in the layout"
    evidence: [{fault: F3, block: ota, check: lvs}]
  F4:
    status: built
    exists: "patch under tests/cases/faults: two CMFB capacitors closer than the MIM spacing rule"
    evidence: [{fault: F4, block: ota, check: drc}]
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
