# The OXSTEP flow: steps, files and interfaces

One Python package (`oxstep/`) holds the machinery and names no block; one folder per block
(`blocks/<block>/`) holds the circuit and everything of it. Every step runs alone as
`make <step> BLOCK=<block>` (which calls `python3 -m oxstep <step> --block <block>`) and exits
non-zero when its gate fails; without `BLOCK=` make runs the step for every block under `blocks/`.
Outputs go to `build/<block>/` (ignored by git).

| step | module | reads | writes |
|---|---|---|---|
| netlist | `oxstep.netlist` | `blocks/<b>/sizing.py`, `blocks/<b>/*.j2` | `build/<b>/<b>.spice` (simulation form, kit subcircuits `X`), `build/<b>/<b>.cdl` (LVS form, element letters `M`/`C`/`R`); refuses a port order other than block.yaml's and any element that is not one of the kit's four devices |
| sim | `oxstep.bench` | netlist, `blocks/<b>/benches/*.j2`, `blocks/<b>/figures.py`; the netlists of the blocks that block.yaml `uses:` (same source) | `build/<b>/results/schematic/<corner>.json` |
| layout | `blocks/<b>/layout.py` on `oxstep.layout` | sizing's device list | `build/<b>/<b>.gds`, `blocks/<b>/<b>_layout.png` |
| drc | `oxstep.drc` | GDS | `build/<b>/drc/`, verdict `build/<b>/drc/drc.json` |
| guardring | `oxstep.guardring` | GDS, block.yaml `guard_ring: <net>` | `build/<b>/guardring/guardring.json` (items ring, closed, contacts, devices_inside, connected); a block without `guard_ring` gets no report and the check judges no such gate (specification L3) |
| capgate | `oxstep.capgate` | GDS, block.yaml `cap_array: {cell, dummy_net}`, `cap_array()` of sizing.py (the group table) | `build/<b>/capgate/capgate.json` (items inventory, centroid, dummy_ring, neighbourhood, mirror); a block without `cap_array` gets no report and the check judges no such gate (specification L2) |
| lvs | `oxstep.lvs` | GDS, CDL (`LVS_GDS`, `LVS_NETLIST`: other files, verdict in `build/<b>/override/lvs/`) | `build/<b>/lvs/`, verdict `build/<b>/lvs/lvs.json` |
| pex | `oxstep.pex` | GDS, `op_bias()` of sizing.py | `build/<b>/pex/<b>_pex.spice` (`.subckt <b>` with the declared pin order), `build/<b>/pex/pex.json` |
| pexsim | `oxstep.bench` | extracted netlist, benches | `build/<b>/results/extracted/<corner>.json` |
| check | `oxstep.check` | results, `blocks/<b>/datasheet.yaml`, DRC/LVS/PEX reports | `build/<b>/check.json`; prints the figure table per corner and source, the cross-check table (each independent route's value and whether the figure agrees with it), worst values, gate verdicts; exit 1 on a judged miss or disagreement, 2 on a missing or unreadable input. `--sources schematic --figures-only` narrows it (planted-fault tests; such a check is no sign-off) |
| datasheet | `oxstep.datasheet` | `datasheet.yaml`, results, reports | `blocks/<b>/datasheet.md` (values and cross-checks per corner and source, the run that made them) |
| rtl | `oxstep.rtl` (`step_rtl`) | a digital block's block.yaml (`kind: rtl`, `top`, `rtl`, `testbench`), its Verilog and testbench | `build/<b>/rtl/` (Icarus: `iverilog -g2012`, `vvp -n`), verdict `build/<b>/rtl/rtl.json` {block, top, rtl, testbench (path: SHA-256), checks, n_checks, n_failed, passed}; the testbench prints only `CHECK <name> PASS`, `CHECK <name> FAIL <detail>` and a last `TB DONE <checks> <failed>`, read strictly |
| cosim | `oxstep.rtl` (`step_cosim`) | the same block's Verilog | `build/<b>/<top>.so` for ngspice's d_cosim (Verilator through ngspice's `vlnggen` script in `build/<b>/cosim/`), `build/<b>/cosim/cosim.json` {block, top, rtl, so, so_sha256, command, ports, march_native}; fails when the library is missing, a flag is -march=native, or the port lists are not block.yaml's pins in order, one bit each |
| unmet | `oxstep.unmet` | `spec/oxstep.yaml`, `spec/status.yaml`, `spec/met.yaml`, check and fault records | prints the UNMET LIST; exit 1 when a row in `spec/met.yaml` is missed now, 2 on a broken input |

Each step module exposes `step(block, **options) -> int` (0 when its gate passes); `oxstep.rtl`
serves two steps (`step(block, part="rtl"|"cosim")`, also as `step_rtl` and `step_cosim`). The
`rtl` and `cosim` steps are for a digital block only (block.yaml `kind: rtl`, such as B4's `seq`);
`make` does not run them yet.

Reports name what they judged: `drc.json` {block, top, gds_sha256, override}, `lvs.json` {block,
top, gds_sha256, netlist_sha256, override}, `pex.json` {block, gds_sha256, netlist_sha256}, and
each result file's `run.netlist_sha256` (and `run.uses`: the netlist of each used block with its
SHA-256), `guardring.json` {block, top, gds_sha256}, `capgate.json` {block, top, gds_sha256}. The check (and the unmet list) refuses a report or result
of another block, of an override run, or of files that differ from the block's own under
`build/<b>/`. `drc.json` and `lvs.json` carry `passed`, `pex.json` carries `pass` and `route` (the
extraction that ran; a C-only route fails the gate, L6 asking for R and C).

Planted faults: `blocks/<b>/faults.yaml` lists each fault's patch (under `tests/cases/faults/<b>/`),
the steps to run on a patched copy and the reason its named check must fail for
(`oxstep/faults.py`); `tests/test_faults.py` plants them and writes
`build/faults/<b>/<id>.json` `{id, block, patch, patch_sha256, caught, check, also_refused_by,
steps}` (the named check's step keeps its report and `report_state`: written, missing or
garbled). A setup step may name another block (`{step: netlist, block: iref, must: setup}`) whose
files the block's steps need (its `uses`); its record item then carries that `block`. The unmet
list counts a fault only when its record is of the patch listed now (same SHA-256), caught for its
planted reason. A fault the named check does not catch stays in the list with `known_miss:
{analysis, attempts}` (a figure reason only). Its test is an expected failure and the unmet list
shows it (`<b>/fault/<id>`, KNOWN MISS) with the analysis only when the record shows every other
step run as listed (a setup step exit 0) and the named check run to a verdict (exit 0 or 1, its
report written, no input missing) in which each figure of the reason is judged at every corner
and passes, limit and cross-check (`faults.known_miss_verdict`); otherwise the test fails and the
row says what did not run. A fault without a record is listed as 'not run'. Reasons include
`figures_missed_alone` (some figures miss while others still pass at every corner: one output of
a block).

## A block folder
- `block.yaml`: spec id, subckt name and the declared pin order; optionally `guard_ring: <net>`
  (the layout's guard ring and its rule) and `uses:`, the blocks whose netlists its benches
  instantiate (a bench gets `used_netlists`, {block: netlist of the same source}; each result file
  records their SHA-256 under `run.uses`, and the check refuses a result made with another netlist
  of a used block).
- `sizing.py`: the device list `devices()`, the bench values `bench_context()`, the extraction
  check's pin bias `op_bias()`, and the budget written to `datasheet.yaml` (limits, derivations,
  each figure's cross-check and its tolerance `crosscheck_tol`: `{abs: a}` or
  `{ratio: [lo, hi]}`). Numbers that stand for the specification's are read from
  `spec/oxstep.yaml` (`oxstep.specfile.design_values`).
- `<b>.spice.j2`, `<b>.cdl.j2`: the two netlist forms; `benches/*.cir.j2`: one ngspice deck each.
- `figures.py`: `figures(sizing, runs[, corner][, form]) -> (figures, crosscheck[, notes])`
  (`corner`: the (mos, cap, res) names, for a cross-check computed per corner; `form`: short or
  full, for a bench whose window or length differs by form, with `bench_context(form)` in
  sizing.py; `notes`: values reported beside the figures, never judged, kept in the result file
  and printed by the datasheet).
- `layout.py`, `faults.yaml`, `datasheet.yaml`, `datasheet.md`, `<b>_layout.png`.

## Conventions
- Corners are named `mos_tt-cap_typ-res_typ` (`oxstep.kit.corner_name`). `FORM=short` runs the three
  corners CI runs; `FORM=full` runs all 45.
- Every ngspice run has its own folder with the kit's `.spiceinit`, `PDK=ihp-sg13g2`, one thread
  (`oxstep.kit.spice_run_dir`, `oxstep.kit.tool_env`), and a temporary folder of its own. Benches
  print `RESULT <name> <value>` lines that `oxstep.spice.parse_results` reads strictly.
- The declared pin order of a block is `pins:` in `blocks/<b>/block.yaml`; every netlist's
  `.subckt` line must list exactly those pins in that order.
- Device list (from `blocks/<b>/sizing.py: devices()`): a list of dicts
  `{name, kind: nmos|pmos|cmim, w_um, l_um, ng, nets: {d,g,s,b} or {top,bot}, group}`, or a poly
  resistor `{name, kind: rppd, w_um, l_um, bends: 0|1, nets: {a, b, sub: vss}, group}`
  (optionally `net_class: {terminal: "clock"}` for the layout's shielding) with sizes on
  the 5 nm grid; both netlist forms and the layout script are made from this one list.
- Result files: `{"block", "source": "schematic"|"extracted", "corner", "figures": {id: value},
  "crosscheck": {id: value from the independent route}, "notes": {...}, "run": {...,
  "netlist_sha256", "attempts"}}`. A bench whose ngspice run collapsed ("Timestep too small") runs
  again from the start at the step caps its sizing lists (`BENCH_RETRIES`); `run.attempts` names
  every attempt, the check prints each retried run (RETRIED ...) and the datasheet lists them;
  the planted-fault records keep them (a collapse is never a catch: a setup step that fails after
  its retries leaves the fault not caught).
- Limits of a block (its budget) live in `blocks/<b>/datasheet.yaml` under `figures:`, each with
  `min` and/or `max`, unit, bench, cross-check and its tolerance, and derivation. The
  specification's own limits, corners and supplies are copied in `spec/oxstep.yaml` and compared
  with the OXSTEP specification by a test.
- `make test` prints each stage's time (the flow's steps, the tests, the unmet list); the tests run
  on one pytest-xdist worker per core (`TEST_WORKERS`), each test file on one worker.

## Block kinds and scopes
- `python3 -m oxstep blocks` lists the blocks in dependency order (each after the blocks its
  block.yaml `uses`); `python3 -m oxstep steps <b>` gives a block's steps (`oxstep.kit.block_steps`):
  every step for a laid-out block; `netlist sim check` for a block whose block.yaml says
  `views: [schematic]` (no layout yet: the check judges the schematic figures only, its scope says
  so and the unmet list shows a `<b>/views` row); every step but `pexsim` for `views: [schematic,
  layout]` (laid out, its benches not run on the extracted netlist: the check judges the gates and
  the schematic figures, and the unmet list shows a `<b>/extracted` row; B3 now, see
  spec/status.yaml); `rtl cosim check` for a digital block
  (`kind: rtl`, the check judges rtl.json and cosim.json against the RTL files' SHA-256).
- A block may instantiate a block it `uses` (device kind `block` in its device list, with that
  block's declared pins); the bench includes the used block's netlist (an RTL block's Verilator
  model for d_cosim stands for its netlist).
- datasheet.yaml figures: `min`/`max` (judged), or `report: true` (printed with its range, its
  cross-check still judged, no limit), `corners: typical` (judged at the typical corner only; the
  bench is listed in the block's `sizing.BENCH_CORNERS`), `forms: [full]` (judged in the full
  form only); `stretch:` rows (`{S1: {figure, max}}`) are judged and printed, gating nothing.
- A figure that a check judges at no corner (a full-form figure in the short form, a typical-only
  figure on a corner list without the typical corner) is NOT JUDGED, never a pass: check.json
  lists it under `not_judged` (and `complete` is false), the headline says so, the check's exit
  status is that of the judged figures, and the unmet list holds the figure as 'not judged' and
  counts a `{check: <b>}` evidence as met only when nothing is left not judged.
- `--corners a,b` narrows sim, pexsim and check to some corners of the form (the planted-fault
  tests; such a check is no sign-off).
