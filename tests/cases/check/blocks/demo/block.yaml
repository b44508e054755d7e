# Test input: a made-up block for tests/test_check.py, test_unmet.py, test_datasheet.py. Not a circuit.
block: demo
subckt: demo
pins: [inp, inn, outp, outn, vdd, vss]
