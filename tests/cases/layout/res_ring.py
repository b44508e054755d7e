"""A small device list with poly resistors (rppd) for the layout engine's guard ring and the
guard-ring rule's tests: two NMOS, one PMOS and two rppd (no bends, one bend), shaped like a
current reference but never sized or simulated."""

TOP = "resring"
PINS = ["vdd", "vss", "n1", "n2"]


def devices():
    return [
        {"name": "MN1", "kind": "nmos", "w_um": 2.0, "l_um": 1.0, "ng": 1,
         "nets": {"d": "n1", "g": "n1", "s": "vss", "b": "vss"}, "group": None},
        {"name": "MN2", "kind": "nmos", "w_um": 2.0, "l_um": 1.0, "ng": 2,
         "nets": {"d": "n2", "g": "n1", "s": "r1", "b": "vss"}, "group": None},
        {"name": "MP1", "kind": "pmos", "w_um": 4.0, "l_um": 1.0, "ng": 2,
         "nets": {"d": "n1", "g": "n2", "s": "vdd", "b": "vdd"}, "group": None},
        {"name": "R1", "kind": "rppd", "w_um": 1.0, "l_um": 10.0, "bends": 0,
         "nets": {"a": "r1", "b": "r2", "sub": "vss"}, "group": None},
        {"name": "R2", "kind": "rppd", "w_um": 0.5, "l_um": 4.0, "bends": 1,
         "nets": {"a": "r2", "b": "vss", "sub": "vss"}, "group": None},
    ]
