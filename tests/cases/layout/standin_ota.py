"""A stand-in device list of the OTA's shape (folded cascode with SC CMFB), written for the layout
engine's tests only: it is not the OTA's sizing and was never simulated."""


def _m(name, kind, w, l, ng, d, g, s, group=None):
    return {"name": name, "kind": kind, "w_um": w, "l_um": l, "ng": ng,
            "nets": {"d": d, "g": g, "s": s, "b": "vss" if kind == "nmos" else "vdd"},
            "group": group}


def _c(name, w, l, top, bot, group=None):
    return {"name": name, "kind": "cmim", "w_um": w, "l_um": l, "ng": 1,
            "nets": {"top": top, "bot": bot}, "group": group}


PINS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]


def devices():
    return [
        _m("MN0", "nmos", 8, 0.5, 4, "tail", "ibias", "vss", "tail"),
        _m("MN1", "nmos", 20, 0.25, 8, "f1", "inp", "tail", "inpair"),
        _m("MN2", "nmos", 20, 0.25, 8, "f2", "inn", "tail", "inpair"),
        _m("MN3", "nmos", 6, 0.3, 2, "outn", "vbnc", "x1", "ncas"),
        _m("MN4", "nmos", 6, 0.3, 2, "outp", "vbnc", "x2", "ncas"),
        _m("MN5", "nmos", 6, 0.5, 2, "x1", "cmfb", "vss", "nsink"),
        _m("MN6", "nmos", 6, 0.5, 2, "x2", "cmfb", "vss", "nsink"),
        _m("MN7", "nmos", 2, 0.5, 1, "ibias", "ibias", "vss"),
        _m("MN8", "nmos", 2, 0.5, 1, "vbp", "ibias", "vss"),
        _m("MN9", "nmos", 1.5, 1, 1, "vbnc", "vbnc", "vss"),
        _m("MS1", "nmos", 1, 0.13, 1, "c1a", "phi1", "vcm", "sw1"),
        _m("MS2", "nmos", 1, 0.13, 1, "c2a", "phi1", "vcm", "sw1"),
        _m("MS3", "nmos", 1, 0.13, 1, "c1a", "phi2", "outp", "sw2"),
        _m("MS4", "nmos", 1, 0.13, 1, "c2a", "phi2", "outn", "sw2"),
        _m("MP1", "pmos", 16, 0.5, 4, "f1", "vbp", "vdd", "psrc"),
        _m("MP2", "pmos", 16, 0.5, 4, "f2", "vbp", "vdd", "psrc"),
        _m("MP3", "pmos", 12, 0.3, 4, "outn", "vbpc", "f1", "pcas"),
        _m("MP4", "pmos", 12, 0.3, 4, "outp", "vbpc", "f2", "pcas"),
        _m("MP5", "pmos", 4, 0.5, 2, "vbp", "vbp", "vdd"),
        _m("MP6", "pmos", 2, 1, 1, "vbpc", "vbpc", "vdd"),
        _m("MPS1", "pmos", 1, 0.13, 1, "c1a", "phi1b", "vcm", "psw1"),
        _m("MPS2", "pmos", 1, 0.13, 1, "c2a", "phi1b", "vcm", "psw1"),
        _m("MPS3", "pmos", 40, 0.13, 8, "c1a", "phi2b", "outp", "psw2"),
        _m("MPS4", "pmos", 1, 0.13, 1, "c2a", "phi2b", "outn", "psw2"),
        _c("C1", 10, 10, "outp", "cmfb", "cc"),
        _c("C2", 10, 10, "outn", "cmfb", "cc"),
        _c("C3", 5, 5, "c1a", "cbias", "cs"),
        _c("C4", 5, 5, "c2a", "cbias", "cs"),
        _c("C5", 15, 12, "outp", "vss", "cl"),
        _c("C6", 15, 12, "outn", "vss", "cl"),
    ]
