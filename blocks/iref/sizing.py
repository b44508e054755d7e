"""B1 sizing: the constant-gm (beta-multiplier) current reference with start-up and cascoded outputs.

Topology (every device a kit device; nets in devices()):
- Core: NMOS MN1 (diode, NF1 fingers of CORE_N) and MN2 (K times MN1) share their gate vbn; MN2's
  source sits on the rppd resistor RR1. A 1:1 PMOS mirror (MP3 diode side, MP4) forces equal
  currents, so the core current solves V_R(I) = Vgs1(I) - Vgs2(I, Vsb = V_R) = I * R: in weak
  inversion V_R is about VT ln K, the current about VT ln K / R. The PMOS mirror is cascoded
  (MP3C/MP4C at vbpc, MP3's diode taken through its cascode), and MN2's drain is held by MN2C at
  vbnc, so that the supply moves no core device's drain voltage (a trial without MN2C gave
  -1.9/+1.7 % over 1.08..1.32 V: MN2's drain followed vdd and its drain-induced threshold shift
  moved V_R). MN2C is sized so that MN2's drain sits V_R above vbn: MN1 and MN2 then see the same
  Vds (vbn) at every corner and their drain-induced shifts cancel in V_R (a trial with MN1 taken
  through a cascode too left MN1 at 0.12..0.17 V and MN2 at 0.17..0.28 V: the MOS corners moved the
  current -2.2/+2.1 %; with equal Vds -1.2/+0.6 %).
- Cascode biases: vbpc from a PMOS diode MPB fed by MNB (a copy of MN1 at half its current), a
  long narrow diode whose |Vgs| exceeds the cascodes' by the mirror devices' saturation voltage;
  vbnc from an NMOS diode MNN stacked on MN1R (a copy of MN1 at half its width) and fed by MPN (a
  copy of MP3 at half its current): vbnc = vbn + Vgs(MNN), and MN2C (2K fingers of MNN's size, at
  twice its current) then sits V_R = VT ln K above MNN's source in weak inversion.
- Outputs: N_OUTPUTS copies of the PMOS mirror, each NOUT times MP3 with its cascode at vbpc,
  sourcing I_OUT into a load like the OTA's ibias pin (a diode-connected NMOS).
- Start-up: MS1 (a long PMOS, always on) pulls node st up; MS3 (gate st) then sinks current from
  vbp, which turns the PMOS mirror on, and MS4 pulls vbpc down, which turns the PMOS cascodes on
  (without MS4 the cascodes' gate stayed near vdd after a fast ramp and the start-up waited 3 us
  at mos_ss for vbpc to leak down); once the core runs, MS2 (gate vbn, as wide as MN1) pulls st
  to a few mV and MS3 and MS4 are off. The zero-current state is thus not an equilibrium. MS1's current
  flows for good and is counted in the supply current.

The numbers: derive() solves the loop equation on the device tables of device_char.json (made by
characterize.py; no simulation here) for the drawn resistor, at every MOS corner and rppd sheet
resistance, and builds the R3 budget. `python3 blocks/iref/sizing.py` writes datasheet.yaml.
"""
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent.parent) not in sys.path:
    sys.path.insert(0, str(HERE.parent.parent))

from oxstep import kit, specfile  # noqa: E402

SPEC = specfile.design_values()
VDD = SPEC["vdd_v"]
TEMP_C = SPEC["temp_c"]
R3_TOL = SPEC["r3_tolerance"]             # R3: +-15 % of the design value
R3_SUPPLIES_V = SPEC["r3_supplies_v"]     # R3: 1.08, 1.2, 1.32 V
R4_MAX_US = SPEC["r4_max_us"]             # R4: 20 us after the ramp's end
R4_RAMPS_US = SPEC["r4_ramps_us"]         # R4: 1 and 10 us ramps
R4_BAND = SPEC["r4_band"]                 # R4: +-5 % of the final value
R5_SUPPLY_MAX_UA = SPEC["r5_supply_max_ua"]
VT = 1.380649e-23 * (TEMP_C + 273.15) / 1.602176634e-19

# ---------------------------------------------------------------------------------------------
# design choices
I_OUT_UA = 10.0          # each output: the OTA's ibias (blocks/ota/sizing.py IBIAS_UA)
N_OUTPUTS = 2            # one per amplifier of the biquad; its switch drivers are CMOS inverters
NOUT = 4                 # output mirror ratio against MP3
I_CORE_UA = I_OUT_UA / NOUT   # core branch current: low enough for weak inversion at W/L 40
K = 8                    # MN2 = K x MN1
CORE_N = (10.0, 1.0)     # core NMOS finger W, L (um); MN1 NF1 fingers, MN2 K*NF1
NF1 = 4
P_MIRROR = (5.0, 4.0)    # MP3, MP4 (W, L um); outputs NOUT times
P_CASC = (5.0, 1.0)      # MP3C, MP4C; output cascodes NOUT times
VBPC_DIODE = (1.0, 8.0)  # MPB
VBPC_FEED = (20.0, 1.0, 2)   # MNB (W, L, ng): half of MN1
VBNC_DIODE = (10.0, 1.0)  # MNN (one finger) at half the core current, on MN1R (half of MN1)
N2C_FINGERS = 2 * K      # MN2C = 2K fingers of MNN: at I it sits V_R = VT ln K above MNN's source
VBNC_FEED = (2.5, 4.0)   # MPN: half of MP3
START_PULLUP = (0.3, 20.0)   # MS1
START_SENSE = (40.0, 1.0, 4)  # MS2: as MN1
START_SWITCH = (1.0, 0.5)    # MS3
RPPD_W_UM = 0.5
RPPD_BENDS = 0           # one straight body: the layout engine draws 0 or 1 bend; 0 keeps LVS's l equal to the model's
GRID_UM = 0.005
LOAD_OTA = (6.0, 1.0)    # the OTA's ibias diode MB1 (W, L um): tail 12 um x IBIAS/(2 I_IN)
SUPPLY_SHARE_OF_R5 = 0.1  # block budget: B1's share of R5
SUPPLY_MAX_UA = round(SUPPLY_SHARE_OF_R5 * R5_SUPPLY_MAX_UA, 3)
COMPLIANCE_MARGIN_MIN_MV = 100.0   # block budget: output headroom above the load at 1.08 V
COMPLIANCE_DROP = 0.01   # compliance: where the current falls 1 % below its value at the load
SUPPLY_SENS_MAX_PCT_PER_V = 4.0   # block budget: +-0.12 V x 4 %/V = +-0.48 % of R3's band

# rppd (resistors_mod.lib, .subckt rppd and model res_rppd): sheet resistance per corner
# (cornerRES.lib), end resistance rzspec/w per end, weff = w + 6 nm, model xw = 6 nm,
# leff = (b + 1) l + (2 weff / kappa + ps) b
RPPD_RSH = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}
RPPD_RZSPEC = 35e-6
RPPD_KAPPA = 1.85
RPPD_PS_UM = 0.18
RPPD_DW_UM = 0.006
RPPD_XW_UM = 0.006

# devices whose gm and gds characterize.py tables (kind, (W per finger, L), |Vds|)
TABLED = {
    "p_mirror": ("pmos", P_MIRROR, 0.3),
    "p_casc": ("pmos", P_CASC, 0.4),
    "n_casc": ("nmos", VBNC_DIODE, 0.3),
    "n_core": ("nmos", CORE_N, 0.2),
    "n_switch": ("nmos", START_SWITCH, 0.6),
}


def rppd_ohm(w_um, l_um, b, rsh):
    """rppd resistance by the kit model's formula (no simulation)."""
    weff = w_um + RPPD_DW_UM
    leff = (b + 1) * l_um + (2 / RPPD_KAPPA * weff + RPPD_PS_UM) * b
    return rsh * leff / (weff + RPPD_XW_UM) + 2 * RPPD_RZSPEC / (w_um * 1e-6)


def rppd_length_um(r_ohm, w_um=RPPD_W_UM, b=RPPD_BENDS, rsh=RPPD_RSH["res_typ"]):
    """Leg length l (5 nm grid) that gives r_ohm at rsh."""
    weff = w_um + RPPD_DW_UM
    body = (r_ohm - 2 * RPPD_RZSPEC / (w_um * 1e-6)) * (weff + RPPD_XW_UM) / rsh
    l = (body - (2 / RPPD_KAPPA * weff + RPPD_PS_UM) * b) / (b + 1)
    return round(round(l / GRID_UM) * GRID_UM, 3)


# ---------------------------------------------------------------------------------------------
# device tables and the loop equation
def load_char(path=None):
    path = Path(path) if path else HERE / "device_char.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run python3 blocks/iref/characterize.py")
    return json.loads(path.read_text())


def _interp(x, xs, ys):
    """Linear interpolation in a rising table; ValueError outside it."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:.4g} outside the table [{xs[0]:.4g}, {xs[-1]:.4g}]")
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    f = (x - xs[lo]) / (xs[hi] - xs[lo])
    return ys[lo] + f * (ys[hi] - ys[lo])


def core_vg(core, i_finger, vs_index=0):
    """Gate voltage at which one core finger with its source at vs_v[vs_index] carries i_finger
    (log Id interpolated in Vg)."""
    ids = core["id_a"][vs_index]
    vg = core["vg_v"]
    pts = [(math.log(i), v) for i, v in zip(ids, vg) if i > 0]
    ln = [p[0] for p in pts]
    if any(b <= a for a, b in zip(ln, ln[1:])):
        pts = [pts[0]] + [p for a, p in zip(pts, pts[1:]) if p[0] > a[0]]
        ln = [p[0] for p in pts]
    return _interp(math.log(i_finger), ln, [p[1] for p in pts])


def core_id(core, vg, vs_index):
    """Current of one finger at gate vg with its source at vs_v[vs_index] (log-interpolated)."""
    ids = core["id_a"][vs_index]
    return math.exp(_interp(vg, core["vg_v"], [math.log(max(i, 1e-30)) for i in ids]))


def loop_vr(core, i_a):
    """V_R = the source voltage of MN2 (K NF1 fingers) at which it carries i_a with the gate
    voltage that NF1 fingers of MN1 need for i_a at source 0."""
    vg = core_vg(core, i_a / NF1)
    want = i_a / (K * NF1)
    vs = core["vs_v"]
    cur = [core_id(core, vg, k) for k in range(len(vs))]
    if not cur[0] >= want >= cur[-1]:
        raise ValueError(f"V_R for {i_a * 1e6:.3g} uA outside the table's source range")
    for k in range(len(vs) - 1):
        if cur[k] >= want >= cur[k + 1]:
            a, b = math.log(cur[k]), math.log(cur[k + 1])
            return vs[k] + (math.log(want) - a) / (b - a) * (vs[k + 1] - vs[k])
    raise ValueError("V_R not found")


def solve_core(core, r_ohm, steps=60):
    """Core current (A) for resistor r_ohm: bisection of V_R(I) - I R on [0.2, 20] uA (fixed
    step count)."""
    lo, hi = 0.2e-6, 20e-6
    f = lambda i: loop_vr(core, i) - i * r_ohm  # noqa: E731
    if not f(lo) > 0 > f(hi):
        raise ValueError(f"no core solution for R = {r_ohm:.0f} ohm in [0.2, 20] uA")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def op_of(table, i_a):
    """(|Vgs|, gm, gds) of a tabled device at current i_a (interpolated in log Id)."""
    ids = table["id_a"]
    k0 = next(k for k, i in enumerate(ids) if i > 1e-13)
    xs = [math.log(i) for i in ids[k0:]]
    pick = [0] + [j for j in range(1, len(xs)) if xs[j] > xs[j - 1]]
    xs = [xs[j] for j in pick]
    idx = [k0 + j for j in pick]
    x = math.log(i_a)
    return tuple(_interp(x, xs, [table[key][k] for k in idx]) for key in ("vgs_v", "gm_s", "gds_s"))


def design_resistor(core, i_core=I_CORE_UA * 1e-6):
    """(l_um, R ohm at res_typ): the resistor that makes the core current i_core at mos_tt."""
    r_target = loop_vr(core, i_core) / i_core
    l = rppd_length_um(r_target)
    return l, rppd_ohm(RPPD_W_UM, l, RPPD_BENDS, RPPD_RSH["res_typ"])


_DERIVED = None


def derive():
    """Design value, corner currents and the R3 budget from the tables (cached)."""
    global _DERIVED
    if _DERIVED is not None:
        return _DERIVED
    ch = load_char()
    cor = ch["corners"]
    tt = cor["mos_tt"]
    l_um, r_typ = design_resistor(tt["core"])
    i_core = solve_core(tt["core"], r_typ)
    i_design = NOUT * i_core
    vr = loop_vr(tt["core"], i_core)
    # corners: every MOS corner with every rppd sheet resistance
    corners = {}
    for mos in kit.MOS_CORNERS:
        for res, rsh in RPPD_RSH.items():
            r = rppd_ohm(RPPD_W_UM, l_um, RPPD_BENDS, rsh)
            corners[f"{mos}-{res}"] = NOUT * solve_core(cor[mos]["core"], r)
    dev = {k: v / i_design - 1 for k, v in corners.items()}
    res_only = {res: dev[f"mos_tt-{res}"] for res in RPPD_RSH}
    mos_only = {mos: dev[f"{mos}-res_typ"] for mos in kit.MOS_CORNERS}
    # slope: n = 1 / (VT dln(I)/dVg) of MN1 at its current (tt), from the table
    def slope(core):
        return (core_vg(core, 1.01 * i_core / NF1) - core_vg(core, i_core / NF1)) / (VT * math.log(1.01))
    core = tt["core"]
    vg1 = core_vg(core, i_core / NF1)
    n_slope = slope(core)
    n_corners = {m: slope(cor[m]["core"]) for m in kit.MOS_CORNERS}
    # supply through output conductance (cascoded output), per +-0.12 V, from the tables
    dv = max(abs(v - VDD) for v in R3_SUPPLIES_V)
    supply = {}
    for mos in kit.MOS_CORNERS:
        c = cor[mos]
        io = I_OUT_UA * 1e-6
        _, gm_m, gds_m = op_of(c["p_mirror"], io / NOUT)     # per mirror finger at the core current
        gds_m = gds_m * NOUT                                   # NOUT fingers in parallel
        _, gm_c, gds_c = op_of(c["p_casc"], io / NOUT)
        gm_c, gds_c = gm_c * NOUT, gds_c * NOUT
        g_out = gds_m * gds_c / gm_c
        # core: vbp follows vdd; MN2C holds MN2's drain: dVds2 = dV gds/gm of MN2C
        # (N2C_FINGERS fingers of VBNC_DIODE); at a constant current MN2's gate-source voltage
        # moves by dVds2 gds2/gm2, which moves V_R
        _, gm_nc, gds_nc = op_of(c["n_casc"], i_core / N2C_FINGERS)
        _, gm_n2, gds_n2 = op_of(c["n_core"], i_core / (K * NF1))
        dvds2 = dv * gds_nc / gm_nc
        supply[mos] = {"output_pct": 100 * dv * g_out / io,
                       "core_pct": 100 * dvds2 * gds_n2 / gm_n2 / vr,
                       "g_out_ns": g_out * 1e9}
    # the cascode's drain voltage sets the mirror device's Vds: MP3C's drain is vbp
    # (vdd - |Vgs3|), the output cascode's the load (~0.3..0.4 V): dVsd = dVd gds_c/gm_c
    vgs3, _, gds3 = op_of(tt["p_mirror"], i_core)
    _, gm_pc, gds_pc = op_of(tt["p_casc"], i_core)
    v_load = 0.35
    dvd = (VDD - vgs3) - v_load
    mirror_pct = 100 * dvd * gds_pc / gm_pc * gds3 / i_core
    # start-up: MS3's current at Vgs = 0 (st sits at a few mV) flows into vbp (MS4's into vbpc
    # only moves the cascodes' gate)
    leak = tt["n_switch"]["id_a"][0]
    leak_pct = 100 * leak / i_core
    worst_supply = max(max(s["output_pct"] + s["core_pct"] for s in supply.values()), 0.0)
    pullup_ua = {m: cor[m]["startup_pullup_a"] * 1e6 for m in kit.MOS_CORNERS}
    budget = {
        "rppd_pct": [round(100 * min(res_only.values()), 2), round(100 * max(res_only.values()), 2)],
        "mos_pct": [round(100 * min(mos_only.values()), 2), round(100 * max(mos_only.values()), 2)],
        "corners_pct": [round(100 * min(dev.values()), 2), round(100 * max(dev.values()), 2)],
        "supply_pct": round(worst_supply, 3),
        "mirror_pct": round(mirror_pct, 3),
        "startup_leak_pct": round(leak_pct, 4),
    }
    lo = budget["corners_pct"][0] - worst_supply - abs(mirror_pct) - leak_pct
    hi = budget["corners_pct"][1] + worst_supply + abs(mirror_pct) + leak_pct
    budget["total_pct"] = [round(lo, 2), round(hi, 2)]
    _DERIVED = {"l_um": l_um, "r_typ_ohm": r_typ, "i_core_a": i_core, "i_design_ua": i_design * 1e6,
                "v_r": vr, "n_slope": n_slope, "n_corners": n_corners, "vg1": vg1, "corners_ua": {k: v * 1e6 for k, v in corners.items()},
                "supply": supply, "budget": budget, "vgs3": vgs3, "pullup_ua": pullup_ua}
    return _DERIVED


def design_current_ua():
    """The design value that R3 is judged against (specification 4.1 R3): each output's current
    at mos_tt, res_typ from the loop equation on the tables, times the output ratio."""
    return derive()["i_design_ua"]


def predicted_current_ua(mos, res):
    """The cross-check of R3 at a corner: the loop equation with that corner's MOS table and
    rppd sheet resistance, times the output ratio (no bench run read)."""
    d = derive()
    ch = load_char()
    r = rppd_ohm(RPPD_W_UM, d["l_um"], RPPD_BENDS, RPPD_RSH[res])
    return NOUT * solve_core(ch["corners"][mos]["core"], r) * 1e6


# ---------------------------------------------------------------------------------------------
# devices
def _grid(x):
    return round(round(x / GRID_UM) * GRID_UM, 3)


def mos(name, kind, w_um, l_um, ng, d, g, s, group=None):
    b = "vss" if kind == "nmos" else "vdd"
    out = {"name": name, "kind": kind, "w_um": _grid(w_um), "l_um": _grid(l_um), "ng": int(ng),
           "nets": {"d": d, "g": g, "s": s, "b": b}}
    if group:
        out["group"] = group
    return out


def devices():
    """B1's devices. Pins iout1, iout2, vdd, vss; internal nets vbn, vbp, vbpc, vbnc, n1, n2, rs,
    p3, p4, p5a, p5b, st."""
    d = []
    w1 = CORE_N[0] * NF1
    d.append(mos("MN1", "nmos", w1, CORE_N[1], NF1, "vbn", "vbn", "vss"))
    d.append(mos("MN2", "nmos", K * w1, CORE_N[1], K * NF1, "n2", "vbn", "rs"))
    d.append(mos("MN2C", "nmos", N2C_FINGERS * VBNC_DIODE[0], VBNC_DIODE[1], N2C_FINGERS, "vbp",
                 "vbnc", "n2"))
    d.append({"name": "RR1", "kind": "rppd", "w_um": RPPD_W_UM, "l_um": derive()["l_um"],
              "bends": RPPD_BENDS, "nets": {"a": "rs", "b": "vss", "sub": "vss"}})
    d.append(mos("MP3", "pmos", *P_MIRROR, 1, "p3", "vbp", "vdd", "p_mirror"))
    d.append(mos("MP4", "pmos", *P_MIRROR, 1, "p4", "vbp", "vdd", "p_mirror"))
    d.append(mos("MP3C", "pmos", *P_CASC, 1, "vbp", "vbpc", "p3", "p_casc"))
    d.append(mos("MP4C", "pmos", *P_CASC, 1, "vbn", "vbpc", "p4", "p_casc"))
    # cascode biases
    d.append(mos("MPB", "pmos", *VBPC_DIODE, 1, "vbpc", "vbpc", "vdd"))
    d.append(mos("MNB", "nmos", *VBPC_FEED, "vbpc", "vbn", "vss"))
    d.append(mos("MPN", "pmos", *VBNC_FEED, 1, "vbnc", "vbp", "vdd"))
    d.append(mos("MNN", "nmos", *VBNC_DIODE, 1, "vbnc", "vbnc", "nr"))
    d.append(mos("MN1R", "nmos", w1 / 2, CORE_N[1], NF1 // 2, "nr", "nr", "vss"))
    # outputs
    for k, tag in enumerate("ab", start=1):
        d.append(mos(f"MP5{tag.upper()}", "pmos", NOUT * P_MIRROR[0], P_MIRROR[1], NOUT,
                     f"p5{tag}", "vbp", "vdd", "out_mirror"))
        d.append(mos(f"MP5{tag.upper()}C", "pmos", NOUT * P_CASC[0], P_CASC[1], NOUT,
                     f"iout{k}", "vbpc", f"p5{tag}", "out_casc"))
    # start-up
    d.append(mos("MS1", "pmos", *START_PULLUP, 1, "st", "vss", "vdd"))
    d.append(mos("MS2", "nmos", *START_SENSE, "st", "vbn", "vss"))
    d.append(mos("MS3", "nmos", *START_SWITCH, 1, "vbp", "st", "vss"))
    d.append(mos("MS4", "nmos", *START_SWITCH, 1, "vbpc", "st", "vss"))
    return d


def op_bias():
    """Pin conditions for the PEX step's operating-point comparison: supply only; the outputs
    into 0.35 V (about the load's voltage)."""
    return {"iout1": ("v", 0.35), "iout2": ("v", 0.35)}


# ---------------------------------------------------------------------------------------------
# benches
R4_TSTEP_NS = 10.0
R4_AFTER_US = 25.0       # simulated after the ramp's end: a reference that never settles shows
#                          a time past the limit (written as the figure, never absent)
R4_FINAL_SPAN_US = 1.0   # final value: the mean of the last microsecond
ZERO_TSTOP_US = 20.0
ZERO_EDGE_NS = 10.0
COMPLIANCE_STEP_V = 0.002
COMPLIANCE_RAMP_US = 200.0


def bench_context():
    d = derive()
    return {
        "vdd": VDD, "temp": TEMP_C, "supplies": list(R3_SUPPLIES_V),
        "v_low": min(R3_SUPPLIES_V),
        "n_outputs": N_OUTPUTS, "load_w_um": LOAD_OTA[0], "load_l_um": LOAD_OTA[1],
        "ramps_us": list(R4_RAMPS_US), "r4_tstep_ns": R4_TSTEP_NS, "r4_after_us": R4_AFTER_US,
        "r4_band": R4_BAND, "r4_final_span_us": R4_FINAL_SPAN_US,
        "zero_tstop_us": ZERO_TSTOP_US, "zero_edge_ns": ZERO_EDGE_NS,
        "compliance_step_v": COMPLIANCE_STEP_V, "compliance_ramp_us": COMPLIANCE_RAMP_US,
        "compliance_drop": COMPLIANCE_DROP, "line_step_v": 0.01,
        "i_design_ua": d["i_design_ua"], "r3_tol": R3_TOL,
    }


BENCHES = {
    "r3": "operating point at each supply of R3 (1.08, 1.2, 1.32 V), each output into a load like "
          "the OTA's ibias pin: a diode-connected sg13_lv_nmos of the OTA's MB1 size (6/1 um); the "
          "current through a 0 V source in series with each load",
    "r4_ramp1": "the supply ramps from 0 to 1.2 V in 1 us, every node starting at 0 V (uic), "
                "outputs into their loads; transient to 25 us after the ramp's end (gear "
                "integration: the trapezoidal rule rang and left DC errors of up to 4 % in the "
                "supply current)",
    "r4_ramp10": "as r4_ramp1 with a 10 us ramp",
    "r4x_ramp1": "r4_ramp1 again by the trapezoidal rule at half the time step; ngspice's meas "
                 "gives each output's final value (mean of the last microsecond) and the last "
                 "crossings of the band's edges",
    "r4x_ramp10": "as r4x_ramp1 with the 10 us ramp",
    "zero_state": "every node at 0 V (uic), the supply brought to 1.2 V in 10 ns: a 20 us "
                  "transient (gear); currents and supply current at its end",
    "linesweep": "DC sweep of the supply from 1.08 to 1.32 V in 10 mV steps (each point continued "
                 "from the last), outputs into their loads",
    "compliance": "supply at 1.08 V, the output's load replaced by a voltage source swept from 0 "
                  "to 1.08 V in 2 mV steps (DC), one output at a time, the other into its load",
    "compliance_tran": "as compliance, the voltage source ramped from 0 to 1.08 V in 200 us "
                       "(transient)",
}


def _r(x, nd=4):
    return float(f"{x:.{nd}g}")


def datasheet():
    """B1's budget with its derivation (deterministic: no simulation)."""
    d = derive()
    ides = d["i_design_ua"]
    lo_ua, hi_ua = ides * (1 - R3_TOL), ides * (1 + R3_TOL)
    b = d["budget"]
    figs = {}
    for k in range(1, N_OUTPUTS + 1):
        for v in R3_SUPPLIES_V:
            figs[f"iout{k}_ua_{_vtag(v)}"] = {
                "spec_id": "R3",
                "description": f"current of output iout{k} into its load at {v:g} V supply",
                "unit": "uA", "min": lo_ua, "max": hi_ua, "bench": "r3",
                "derivation": f"R3: within +-{R3_TOL:.0%} of the design value {ides:.4f} uA",
                "crosscheck": "the loop equation solved on the corner's MOS table and the "
                              "corner's rppd sheet resistance (sizing.predicted_current_ua; "
                              "no bench run read), times the output ratio",
                "crosscheck_tol": {"ratio": [0.96, 1.04]},
                "crosscheck_tol_why": "the equation leaves out the mirrors' and cascodes' errors "
                                      "and the supply (together under 1 % in the budget) and "
                                      "interpolates the tables; 4 % rejects a swapped rppd "
                                      "corner (0.82 or 1.22 times) and a halved mirror",
            }
    for ramp in R4_RAMPS_US:
        figs[f"startup_us_ramp{_ttag(ramp)}us"] = {
            "spec_id": "R4",
            "description": f"time from the start of a {ramp:g} us supply ramp (0 to {VDD:g} V, "
                           f"every node at 0 V) until every output enters and stays within "
                           f"+-{R4_BAND:.0%} of its final value; a reference that never settles, "
                           f"or whose final current lies outside R3's band (stuck at zero or "
                           f"elsewhere), gives the whole simulated time",
            "unit": "us", "max": ramp + R4_MAX_US, "bench": f"r4_ramp{_ttag(ramp)}",
            "derivation": f"R4: within {R4_MAX_US:g} us after the ramp's end, i.e. {ramp:g} + "
                         f"{R4_MAX_US:g} us after its start (the figure minus {ramp:g} us is the "
                         f"time after the ramp's end; negative: settled before it)",
            "crosscheck": f"r4x_ramp{_ttag(ramp)}: the same ramp integrated by the trapezoidal "
                          f"rule at half the step, each output's last crossing of the band's "
                          f"edges found by ngspice's meas (another integrator and another "
                          f"measuring code; the same circuit)",
            "crosscheck_tol": {"ratio": [0.9, 1.1]},
            "crosscheck_tol_why": "two integrations of one transient and two readings of one "
                                  "band; 10 % rejects a factor of 2, a swapped ramp and a "
                                  "band of another width. A quasi-static prediction from a DC "
                                  "sweep of the supply was tried first and dropped: after a 1 us "
                                  "ramp the start-up took 2.4 to 6 times its prediction",
        }
    figs["zero_state_ua"] = {
        "spec_id": "R4",
        "description": f"current of output iout1 {ZERO_TSTOP_US:g} us after a start from every "
                       f"node at 0 V with the supply brought to {VDD:g} V in {ZERO_EDGE_NS:g} ns",
        "unit": "uA", "min": lo_ua, "max": hi_ua, "bench": "zero_state",
        "derivation": "from every node at 0 V the reference must reach R3's band (this start, "
                     "like R4's ramps, does not hold the zero-current state itself: the PMOS "
                     "gates start at 0 V, not at vdd; see the start-up fault's analysis in "
                     "faults.yaml)",
        "crosscheck": "r3: the operating point's current of iout1 at 1.2 V",
        "crosscheck_tol": {"ratio": [0.99, 1.01]},
        "crosscheck_tol_why": "the same state reached from the zero state and by the operating "
                              "point: equal within the transient's settling",
    }
    figs["supply_current_ua"] = {
        "description": "current from the 1.2 V supply at the operating point, the outputs' "
                       "currents into their loads included",
        "unit": "uA", "max": SUPPLY_MAX_UA, "bench": "r3",
        "derivation": f"block budget: {SUPPLY_SHARE_OF_R5:.0%} of R5's {R5_SUPPLY_MAX_UA:g} uA "
                     f"(the two OTAs take 30 % each)",
        "crosscheck": "zero_state: the supply current at the end of the transient",
        "crosscheck_tol": {"ratio": [0.98, 1.02]},
        "crosscheck_tol_why": "the same state by an operating point and at a transient's end",
    }
    figs["supply_sensitivity_pct_per_v"] = {
        "description": f"the larger over both outputs of |I({max(R3_SUPPLIES_V):g} V) - "
                       f"I({min(R3_SUPPLIES_V):g} V)| / I({VDD:g} V) / "
                       f"{max(R3_SUPPLIES_V) - min(R3_SUPPLIES_V):.2f} V",
        "unit": "%/V", "max": SUPPLY_SENS_MAX_PCT_PER_V, "bench": "r3",
        "derivation": f"block budget: over R3's +-{max(abs(v - VDD) for v in R3_SUPPLIES_V):.2f} V "
                      f"the supply may move the current by {SUPPLY_SENS_MAX_PCT_PER_V * 0.12:.2f} % "
                      f"of R3's +-{R3_TOL:.0%} (the budget's supply term is "
                      f"{d['budget']['supply_pct']:.2f} %)",
        "crosscheck": "linesweep: the same ratio from a DC sweep of the supply (another analysis: "
                      "each point continued from the last)",
        "crosscheck_tol": {"ratio": [0.8, 1.25]},
        "crosscheck_tol_why": "the same operating points reached another way; 0.8 to 1.25 rejects "
                              "a factor of 2 and a slope taken over another span",
    }
    figs["compliance_margin_mv"] = {
        "description": f"at {min(R3_SUPPLIES_V):g} V supply, the lower over both outputs of "
                       f"(the highest output voltage at which the current stays within "
                       f"{COMPLIANCE_DROP:.0%} of its value at the load's voltage) minus (the "
                       f"load's voltage)",
        "unit": "mV", "min": COMPLIANCE_MARGIN_MIN_MV, "bench": "compliance",
        "derivation": "block budget: headroom for the OTA's ibias pin above the replica load "
                     "(mismatch, extraction)",
        "crosscheck": "compliance_tran: the same measure on a 200 us transient ramp of the output",
        "crosscheck_tol": {"abs": 20.0},
        "crosscheck_tol_why": "a slow ramp reproduces the DC sweep within a few mV; 20 mV is "
                              "below half of the margin's limit",
    }
    sup = d["supply"]
    deriv = {
        "design_value": (
            f"Each output's design current {ides:.4f} uA (the value R3 is judged against): the "
            f"loop equation V_R(I) = Vgs1(I) - Vgs2(I, Vsb = V_R) = I R solved on the measured "
            f"table of the core NMOS finger ({CORE_N[0]:g}/{CORE_N[1]:g} um, mos_tt, 27 C, "
            f"device_char.json) for MN1 = {NF1} fingers and MN2 = {K * NF1} fingers (K = {K}), "
            f"with RR1 drawn w = {RPPD_W_UM:g} um, l = {d['l_um']:g} um, b = {RPPD_BENDS} "
            f"({d['r_typ_ohm'] / 1e3:.2f} kohm at res_typ by the model's formula): core current "
            f"{d['i_core_a'] * 1e6:.4f} uA at V_R = {d['v_r'] * 1e3:.2f} mV, times the output "
            f"ratio {NOUT}. The resistor was chosen for a core current of {I_CORE_UA:g} uA "
            f"(outputs {I_OUT_UA:g} uA, the OTA's ibias)."),
        "region": (
            f"Weak to moderate inversion: MN1 at {d['i_core_a'] * 1e6 / (NF1 * CORE_N[0]):.3f} "
            f"uA/um; the table's slope factor there n = {d['n_slope']:.2f} (n = dVg/(VT dln I); "
            + ", ".join(f"{m} {v:.3f}" for m, v in d["n_corners"].items()) + "); "
            f"V_R = {d['v_r'] * 1e3:.1f} mV against VT ln K = {VT * math.log(K) * 1e3:.1f} mV for "
            f"pure weak inversion. Why: in weak inversion the current is set by VT ln K / R, so "
            f"the MOS corners move it little; in strong inversion it would go as 1/(mu Cox R^2) "
            f"and rppd's corners alone would move it -17/+23 %."),
        "r3_budget": (
            f"From the tables (per corner; percent of the design value): rppd's corners alone "
            f"(234 and 286 ohm/sq against 260) {b['rppd_pct'][0]:+.2f} / {b['rppd_pct'][1]:+.2f} %; "
            f"MOS corners alone {b['mos_pct'][0]:+.2f} / {b['mos_pct'][1]:+.2f} %; all 15 MOS x "
            f"rppd pairs {b['corners_pct'][0]:+.2f} / {b['corners_pct'][1]:+.2f} %. Supply "
            f"(+-{max(abs(v - VDD) for v in R3_SUPPLIES_V):.2f} V) through the cascoded output's "
            f"conductance gds_m gds_c / gm_c and through MN2's drain behind its cascode: at most "
            f"{b['supply_pct']:.3f} % (" + ", ".join(
                f"{m} {s['output_pct']:.3f} + {s['core_pct']:.4f} %" for m, s in sup.items())
            + f"). Mirror: MP3C's drain sits at vbp = vdd - |Vgs3| = {VDD - d['vgs3']:.2f} V, the "
            f"output cascode's at the load (about 0.35 V); the difference reaches the mirror "
            f"device's Vsd as dV gds_c/gm_c: {b['mirror_pct']:.3f} %. Start-up: MS3's current at "
            f"Vgs = 0 into vbp: {b['startup_leak_pct']:.4f} %. Total: {b['total_pct'][0]:+.2f} / "
            f"{b['total_pct'][1]:+.2f} % against +-{R3_TOL:.0%}."),
        "startup": (
            f"MS1 ({START_PULLUP[0]:g}/{START_PULLUP[1]:g} um PMOS, gate at vss) pulls st up; MS3 "
            f"({START_SWITCH[0]:g}/{START_SWITCH[1]:g} um) sinks current from vbp, and MS4 (the same) "
            f"pulls vbpc down, until MS2 "
            f"({START_SENSE[0]:g}/{START_SENSE[1]:g} um, as MN1, so that it sinks about the core "
            f"current in saturation) pulls st down. MS1's current once the reference runs (table: "
            f"gate at 0 V, drain at 10 mV) is " + ", ".join(
                f"{m} {v * 1e3:.0f} nA" for m, v in d["pullup_ua"].items())
            + f"; it flows for good and is part of supply_current_ua (design about "
            f"{2 * I_CORE_UA + I_CORE_UA + N_OUTPUTS * I_OUT_UA:g} uA: core 2 x {I_CORE_UA:g}, "
            f"cascode biases 2 x {I_CORE_UA / 2:g}, outputs {N_OUTPUTS} x {I_OUT_UA:g} uA, plus "
            f"the pull-up)."),
        "cascode_biases": (
            f"vbpc: MPB {VBPC_DIODE[0]:g}/{VBPC_DIODE[1]:g} um diode at half the core current "
            f"(MNB, half of MN1). vbnc: MNN {VBNC_DIODE[0]:g}/{VBNC_DIODE[1]:g} um diode on MN1R "
            f"(half of MN1) at half the core current (MPN, half of MP3); MN2C is {N2C_FINGERS} "
            f"fingers of MNN's size at twice MNN's current, so that in weak inversion it sits "
            f"VT ln K above MNN's source: MN2's drain at about vbn + V_R."),
        "layout": (
            "blocks/iref/layout.py draws the device list with the layout engine inside a closed "
            "substrate-tie ring (Activ, pSD, contacts, Metal1) on vss, joined to the vss tie strip "
            "by Metal1 at both ends (block.yaml guard_ring: vss; the rule is the guardring gate). "
            "No n-well ring: the PMOS row sits in one NWell whose vdd tie strip runs along the "
            "row (the engine's); the block carries DC currents only and switches nothing, so a "
            "second ring against its own injection was not wanted; the vss ring keeps the "
            "biquad's switching currents in the substrate away from the core."),
        "topology": " ".join(__doc__.split("\n\n")[1].split()),
    }
    return {
        "block": "iref", "spec_id": "B1",
        "generated_by": "python3 blocks/iref/sizing.py (do not edit by hand)",
        "design_current_ua": ides,
        "conditions": {
            "vdd_v": VDD, "temp_c": TEMP_C,
            "supplies_v": list(R3_SUPPLIES_V), "ramps_us": list(R4_RAMPS_US),
            "corners": "all 45 of cornerMOSlv x cornerCAP x cornerRES (form full); CI: the three "
                       "of form short",
            "load": f"each output into a diode-connected sg13_lv_nmos {LOAD_OTA[0]:g}/{LOAD_OTA[1]:g} "
                    f"um (the OTA's ibias diode MB1)",
        },
        "budget": b,
        "derivation": deriv,
        "benches": BENCHES,
        "figures": figs,
    }


def _vtag(v):
    """1.08 -> 1v08, 1.2 -> 1v2."""
    return f"{v:.2f}".rstrip("0").rstrip(".").replace(".", "v")


def _ttag(t):
    return f"{t:g}".replace(".", "p")


def figure_names():
    return list(datasheet()["figures"])


def write_datasheet(path=None):
    import yaml
    path = Path(path) if path else HERE / "datasheet.yaml"
    text = ("# B1 reference budget and its derivation. Generated by `python3 blocks/iref/sizing.py`; "
            "do not edit.\n" + yaml.safe_dump(datasheet(), sort_keys=False, width=100))
    path.write_text(text)
    return path


if __name__ == "__main__":
    print(f"wrote {write_datasheet()}")
