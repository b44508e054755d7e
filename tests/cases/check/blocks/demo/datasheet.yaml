# Test input for tests/test_check.py and tests/test_datasheet.py: a made-up block 'demo' with one
# min limit, one max limit and one two-sided limit. Not a circuit.
block: demo
conditions:
  vdd_v: 1.2
  temp_c: 27
figures:
  gain_db:
    description: open-loop DC gain
    unit: dB
    min: 60
    bench: ac
    crosscheck: dc sweep
    crosscheck_tol: {abs: 1.0}
    derivation: made-up budget for the test
  idd_ua:
    description: supply current
    unit: uA
    max: 120
    bench: op
    crosscheck: transient average
    crosscheck_tol: {ratio: [0.95, 1.05]}
    derivation: made-up budget for the test
  vocm_mv:
    description: output common-mode error
    unit: mV
    min: -20
    max: 20
    bench: cmfb
    crosscheck: dc operating point
    crosscheck_tol: {ratio: [0.8, 1.25]}
    derivation: made-up budget for the test
benches:
  ac: made-up AC bench description
derivation:
  currents: made-up design derivation
