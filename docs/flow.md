# The OXSTEP flow: steps, files and interfaces

One Python package (`oxstep/`) holds the machinery; one folder per block (`blocks/<block>/`) holds
the circuit. Every step runs alone as `make <step> BLOCK=<block>` (which calls
`python3 -m oxstep <step> --block <block>`) and exits non-zero when its gate fails. Outputs go to
`build/<block>/` (ignored by git).

| step | module | reads | writes |
|---|---|---|---|
| netlist | `oxstep.netlist` | `blocks/<b>/sizing.py`, `blocks/<b>/*.j2` | `build/<b>/<b>.spice` (simulation form, kit subcircuits `X`), `build/<b>/<b>.cdl` (LVS form, element letters `M`/`C`) |
| sim | `oxstep.bench` | netlist, `blocks/<b>/benches/*.j2` | `build/<b>/results/schematic/<corner>.json` |
| layout | `blocks/<b>/layout.py` on `oxstep.layout` | sizing's device list | `build/<b>/<b>.gds`, `blocks/<b>/<b>_layout.png` |
| drc | `oxstep.drc` | GDS | `build/<b>/drc/`, verdict `build/<b>/drc/drc.json` |
| lvs | `oxstep.lvs` | GDS, CDL (`LVS_GDS`, `LVS_NETLIST` override) | `build/<b>/lvs/`, verdict `build/<b>/lvs/lvs.json` |
| pex | `oxstep.pex` | GDS | `build/<b>/pex/<b>_pex.spice` (`.subckt <b>` with the declared pin order) |
| pexsim | `oxstep.bench` | extracted netlist, benches | `build/<b>/results/extracted/<corner>.json` |
| check | `oxstep.check` | results, `blocks/<b>/datasheet.yaml`, DRC/LVS/PEX reports | `build/<b>/check.json`; prints the figure table per corner and source, worst values, gate verdicts; exit 1 on a judged miss, 2 on a missing or unreadable input. `--sources schematic --figures-only` narrows it (planted-fault tests; such a check is no sign-off) |
| datasheet | `oxstep.datasheet` | `datasheet.yaml`, results, reports | `blocks/<b>/datasheet.md` (values per corner and source, the run that made them) |
| unmet | `oxstep.unmet` | `spec/oxstep.yaml`, `spec/status.yaml`, `spec/met.yaml`, check and fault records | prints the UNMET LIST; exit 1 when a row in `spec/met.yaml` is missed now, 2 on a broken input |

Each step module exposes `step(block, **options) -> int` (0 when its gate passes).

Reports: `drc.json` and `lvs.json` carry `passed`, `pex.json` carries `pass` and `route` (the
extraction that ran); the check reads either field name. Planted faults (`tests/test_faults.py`)
write `build/faults/<id>.json` `{id, patch, caught, check, also_refused_by, steps}`.

## Conventions
- Corners are named `mos_tt-cap_typ-res_typ` (`oxstep.kit.corner_name`). `FORM=short` runs the three
  corners CI runs; `FORM=full` runs all 45.
- Every ngspice run has its own folder with the kit's `.spiceinit`, `PDK=ihp-sg13g2`, one thread
  (`oxstep.kit.spice_run_dir`, `oxstep.kit.tool_env`). Benches print `RESULT <name> <value>`
  lines that `oxstep.spice.parse_results` reads strictly.
- The declared pin order of a block is `pins:` in `blocks/<b>/block.yaml`; every netlist's
  `.subckt` line must list exactly those pins in that order.
- Device list (from `blocks/<b>/sizing.py: devices()`): a list of dicts
  `{name, kind: nmos|pmos|cmim, w_um, l_um, ng, nets: {d,g,s,b} or {top,bot}, group}`
  (optionally `net_class: {terminal: "clock"}` for the layout's shielding) with sizes on
  the 5 nm grid; both netlist forms and the layout script are made from this one list.
- Result files: `{"block", "source": "schematic"|"extracted", "corner", "figures": {id: value},
  "crosscheck": {id: value from the independent route}, "run": {...}}`.
- Limits of a block (its budget) live in `blocks/<b>/datasheet.yaml` under `figures:`, each with
  `min` and/or `max`, unit, bench and derivation. The specification's own limits, corners and
  supplies are copied in `spec/oxstep.yaml` and compared with the OXSTEP specification by a test.
