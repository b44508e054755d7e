# OXSTEP

An on-chip stepped-sinewave test stimulus for IHP SG13G2 (1.2 V CMOS): a fully differential
switched-capacitor biquad whose input capacitor is split into sin(2πn/16)-weighted branches, giving a
tone at fclk/16 with an amplitude proportional to Vref, with its current reference, OTAs and sequencer.
The specification is the OXSTEP specification, kept beside this repository (CI reads it to compare
the project's copy, `spec/oxstep.yaml`).

## Two commands on a fresh machine
Both install the pinned Python packages (`requirements.txt`, pytest-xdist among them) and check that
ngspice, KLayout, Magic, Icarus Verilog, Verilator, g++ and the kit (`$PDK_ROOT/ihp-sg13g2`) are there.

    make          # main job: every block through every step at all 45 corners, its datasheet, the planted faults, the unmet list
    make test     # every block's flow at the three CI corners (blocks side by side once their netlists exist), then the tests (gates, cross-checks, planted faults) on one worker per core, then the unmet list

`.ci/run` runs `make test` with a 60-minute limit; each stage prints its time.

Forms: `FORM=short` (CI) runs the three CI corners and each bench's short form; `FORM=full` (`make`)
runs all 45 corners and the full form. B3's tone bench differs by form (`blocks/biquad/sizing.py`
FORMS): the full form takes the specification's R1 window of 16 output periods after 92 clocks;
the short form 4 periods after 65 clocks, judged against the full form on committed samples
(`tests/test_biquad_forms.py`). A figure that a form does not judge (the power-up figure in the
short form) is printed as NOT JUDGED and listed on the unmet list, never passed.

## Steps
Each step runs alone and exits non-zero when its gate fails (without `BLOCK=`, for every block);
outputs go to `build/<block>/`:

    make netlist|sim|layout|drc|guardring|lvs|pex|pexsim|check BLOCK=ota [FORM=short|full] [JOBS=n]
    make rtl|cosim|check BLOCK=seq             # a digital block: its Icarus testbench; its d_cosim library (Verilator)
    python3 -m oxstep steps biquad             # the flow's steps of a block (biquad: schematic only, netlist sim check)
    python3 -m oxstep sim --block biquad --corners mos_tt-cap_typ-res_typ    # one corner of a form
    make lvs BLOCK=ota LVS_NETLIST=<file> LVS_GDS=<file>    # the same LVS on other files; verdict in build/ota/override/

See `docs/flow.md` for what each step reads and writes.

## Layout of the repository
- `oxstep/`: the machinery (kit paths and corners, netlisting, ngspice runs, measurement, DRC/LVS/PEX
  wrappers, the RTL testbench and d_cosim build, the figure check, the datasheet, the unmet list).
- `blocks/<block>/`: one folder per block (`iref`: B1, the current reference; `ota`: B2, the
  OTA; `biquad`: B3, the stepped-input biquad, schematic only so far): sizing, netlist templates,
  benches, figure code
  (`figures.py`), layout script, planted faults (`faults.yaml`), the datasheet (`datasheet.yaml`
  with limits, cross-check tolerances and derivation; `datasheet.md` with the results). A digital
  block (`seq`: B4, the step sequencer and clock divider) holds its Verilog, its Icarus testbench
  (`tb/`) and its planted faults instead; B3's benches run its Verilator model through d_cosim.
  Where to find a figure: `blocks/<b>/datasheet.yaml` names each figure's limit, bench and
  cross-check; `blocks/<b>/benches/<bench>.cir.j2` is the bench.
- `spec/`: the project's copy of the specification's limits, corners and supplies; the status of every
  specification id; the rows once met.
- `tests/`: pytest tests; `tests/cases/` holds inputs the project writes itself (planted-fault patches
  among them), `tests/fixtures/` files taken from elsewhere.
