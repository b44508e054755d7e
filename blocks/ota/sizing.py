"""B2 hand sizing: from the biquad's needs at fclk = 1.6 MHz to the OTA's budget, currents and W/L.

Run `python3 blocks/ota/sizing.py` to (re)write blocks/ota/datasheet.yaml (limits and the derivation
that produced them). `devices()` is the one device list from which the simulation netlist, the LVS
netlist and the layout are made.

Topology (Practical Design of Analog Sinewave Generators, section 3.3.3: a one-stage folded cascode
with dynamic SC common-mode feedback), here with an NMOS input pair folded into PMOS sources:
  - at 1.2 V the NMOS of this kit has a low Early voltage (about 2 to 3 V at |Vds| = 0.3 V, measured
    by blocks/ota/characterize.py) while the PMOS has about 5 to 6 V; folding the input pair's
    current into the PMOS side keeps the NMOS output branch free of the input pair's conductance,
    which gives the larger output resistance of the two folded-cascode variants;
  - the input common mode is then vcm (0.6 V), the same voltage the biquad's switches use for
    the output common mode, so the biquad needs one reference only.
CMFB: the dynamic SC circuit of the thesis (its Figure 3.23b): sense capacitors C2 from each output to
the CMFB node (gates of the NMOS output sinks), refresh capacitors C1 charged to (vcm - vbref) in phi1
and put in parallel with C2 in phi2. vbref comes from a half-scale replica of one half of the OTA
(top source, input-pair and tail replicas, both cascodes, sink), so that the output common mode equals
vcm when the sinks' gate sits at vbref.
The CMFB node is also brought out as pin `cmfb`: it is a capacitive node with no DC path, so every
DC operating point (AC and DC benches, the start of every transient here and in the biquad) needs a
bench-only DC loop on it (an ideal loop behind a very large inductor: closed at DC, open at every
frequency of interest and during the transient). In use it is left open.
"""
from pathlib import Path

GRID_UM = 0.005
MIN_FINGER_W_UM = 0.15

# ---------------------------------------------------------------------------------------------
# Currents (first cut; see the derivation below for where they come from)
IBIAS_UA = 10.0        # into pin ibias from the bench (later B1)
I_IN_UA = 10.0         # each input transistor
I_BR_UA = 10.0         # each output branch (cascodes and sinks)
I_BIAS_BR_UA = 5.0     # each bias branch and the replica's output branch

# CMFB capacitors (cap_cmim, square, side in um)
C1_SIDE_UM = 5.2
C2_SIDE_UM = 5.2


def _grid(x):
    return round(round(x / GRID_UM) * GRID_UM, 3)


def mos(name, kind, w_um, l_um, ng, d, g, s, group):
    b = "vss" if kind == "nmos" else "vdd"
    return {"name": name, "kind": kind, "w_um": _grid(w_um), "l_um": _grid(l_um), "ng": int(ng),
            "nets": {"d": d, "g": g, "s": s, "b": b}, "group": group}


def cap(name, side_um, top, bot, group):
    return {"name": name, "kind": "cmim", "w_um": _grid(side_um), "l_um": _grid(side_um), "ng": 1,
            "nets": {"top": top, "bot": bot}, "group": group}


def devices():
    """The OTA's devices. Nets: pins of block.yaml plus internal nets
    tail, fp/fn (fold nodes), sp/sn (sink drains), vbn, vbp, vbpc, vbnc, vbref, replica nets r*,
    bias-chain nets, CMFB capacitor plates c1ap/c1an (output side) and c1bp/c1bn (control side)."""
    d = []
    # --- core: NMOS input pair, tail, PMOS fold sources, cascodes, NMOS sinks -----------------
    d.append(mos("M0", "nmos", 6.0, 1.0, 2, "tail", "vbn", "vss", "tail"))
    d.append(mos("M1", "nmos", 8.0, 0.5, 2, "fn", "inp", "tail", "input"))
    d.append(mos("M2", "nmos", 8.0, 0.5, 2, "fp", "inn", "tail", "input"))
    d.append(mos("M3", "pmos", 24.0, 1.0, 4, "fn", "vbp", "vdd", "top"))
    d.append(mos("M4", "pmos", 24.0, 1.0, 4, "fp", "vbp", "vdd", "top"))
    # inp up -> fn down -> outn down (outn via the PMOS cascode from fn): outp is the non-inverting
    d.append(mos("M5", "pmos", 14.0, 0.5, 2, "outn", "vbpc", "fn", "pcas"))
    d.append(mos("M6", "pmos", 14.0, 0.5, 2, "outp", "vbpc", "fp", "pcas"))
    d.append(mos("M7", "nmos", 7.0, 1.0, 2, "outn", "vbnc", "sn", "ncas"))
    d.append(mos("M8", "nmos", 7.0, 1.0, 2, "outp", "vbnc", "sp", "ncas"))
    d.append(mos("M9", "nmos", 3.0, 1.0, 2, "sn", "cmfb", "vss", "sink"))
    d.append(mos("M10", "nmos", 3.0, 1.0, 2, "sp", "cmfb", "vss", "sink"))
    # --- bias from ibias -----------------------------------------------------------------------
    # ibias diode, cascoded so its Vds matches the tail's
    d.append(mos("MB1", "nmos", 3.0, 1.0, 1, "nb1", "ibias", "vss", "bias"))
    d.append(mos("MB1C", "nmos", 3.5, 1.0, 1, "ibias", "vbnc", "nb1", "bias"))
    # vbp: PMOS (replica of M3 at a quarter) with cascode, diode through the cascode
    d.append(mos("MB2", "nmos", 1.5, 1.0, 1, "vbp", "vbn", "vss", "bias"))
    d.append(mos("MB3", "pmos", 6.0, 1.0, 1, "pb3", "vbp", "vdd", "bias"))
    d.append(mos("MB4", "pmos", 7.0, 0.5, 1, "vbp", "vbpc", "pb3", "bias"))
    # vbpc: long PMOS diode
    d.append(mos("MB5", "nmos", 1.5, 1.0, 1, "vbpc", "vbn", "vss", "bias"))
    d.append(mos("MB6", "pmos", 1.0, 4.0, 1, "vbpc", "vbpc", "vdd", "bias"))
    # vbnc: long NMOS diode fed from a PMOS mirror
    d.append(mos("MB7", "pmos", 6.0, 1.0, 1, "vbnc", "vbp", "vdd", "bias"))
    d.append(mos("MB8", "nmos", 0.5, 4.0, 1, "vbnc", "vbnc", "vss", "bias"))
    # --- CMFB reference: half-scale replica of one half of the OTA -----------------------------
    d.append(mos("MR3", "pmos", 12.0, 1.0, 2, "rf", "vbp", "vdd", "replica"))
    d.append(mos("MR1", "nmos", 4.0, 0.5, 1, "rf", "vcm", "rt", "replica"))
    d.append(mos("MR0", "nmos", 1.5, 1.0, 1, "rt", "vbn", "vss", "replica"))
    d.append(mos("MR5", "pmos", 7.0, 0.5, 1, "vbref", "vbpc", "rf", "replica"))
    d.append(mos("MR7", "nmos", 3.5, 1.0, 1, "vbref", "vbnc", "rs", "replica"))
    d.append(mos("MR9", "nmos", 1.5, 1.0, 1, "rs", "vbref", "vss", "replica"))
    # --- vbn: gate of tail and mirrors = ibias pin (diode through the cascode MB1C) ------------
    # (MB1's gate is the ibias net; vbn is that same net)
    for dev in d:
        for k, v in dev["nets"].items():
            if v == "vbn":
                dev["nets"][k] = "ibias"
    # --- dynamic SC CMFB ---------------------------------------------------------------------
    for side, out in (("p", "outp"), ("n", "outn")):
        a, b = f"c1a{side}", f"c1b{side}"
        d.append(cap(f"C2{side.upper()}", C2_SIDE_UM, out, "cmfb", "cmfb_cap"))
        d.append(cap(f"C1{side.upper()}", C1_SIDE_UM, a, b, "cmfb_cap"))
        # output-side plate: transmission gates to vcm (phi1) and to the output (phi2)
        d.append(mos(f"MS1N{side.upper()}", "nmos", 0.3, 0.13, 1, a, "phi1", "vcm", "cmfb_sw"))
        d.append(mos(f"MS1P{side.upper()}", "pmos", 0.3, 0.13, 1, a, "phi1b", "vcm", "cmfb_sw"))
        d.append(mos(f"MS2N{side.upper()}", "nmos", 0.3, 0.13, 1, a, "phi2", out, "cmfb_sw"))
        d.append(mos(f"MS2P{side.upper()}", "pmos", 0.3, 0.13, 1, a, "phi2b", out, "cmfb_sw"))
        # control-side plate (about 0.4 V): NMOS switches to vbref (phi1) and to cmfb (phi2)
        d.append(mos(f"MS3{side.upper()}", "nmos", 0.3, 0.13, 1, b, "phi1", "vbref", "cmfb_sw"))
        d.append(mos(f"MS4{side.upper()}", "nmos", 0.3, 0.13, 1, b, "phi2", "cmfb", "cmfb_sw"))
    check_devices(d)
    return d


class SizingError(ValueError):
    pass


def check_devices(devs):
    names = set()
    for dv in devs:
        if dv["name"] in names:
            raise SizingError(f"duplicate device name {dv['name']}")
        names.add(dv["name"])
        for key in ("w_um", "l_um"):
            x = dv[key]
            if x <= 0 or abs(x / GRID_UM - round(x / GRID_UM)) > 1e-6:
                raise SizingError(f"{dv['name']}: {key}={x} is not on the {GRID_UM} um grid")
        if dv["kind"] in ("nmos", "pmos"):
            fw = dv["w_um"] / dv["ng"]
            if abs(fw / GRID_UM - round(fw / GRID_UM)) > 1e-6:
                raise SizingError(f"{dv['name']}: finger width {fw} not on grid")
            if fw < MIN_FINGER_W_UM - 1e-9:
                raise SizingError(f"{dv['name']}: finger width {fw} < {MIN_FINGER_W_UM}")
            if dv["l_um"] < 0.13 - 1e-9:
                raise SizingError(f"{dv['name']}: L below 0.13 um")
            if set(dv["nets"]) != {"d", "g", "s", "b"}:
                raise SizingError(f"{dv['name']}: MOS nets must be d g s b")
        elif dv["kind"] == "cmim":
            if set(dv["nets"]) != {"top", "bot"}:
                raise SizingError(f"{dv['name']}: cmim nets must be top bot")
        else:
            raise SizingError(f"{dv['name']}: unknown kind {dv['kind']}")
    return True


if __name__ == "__main__":
    import json
    print(json.dumps(devices(), indent=1))
