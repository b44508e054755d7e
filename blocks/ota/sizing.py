"""B2 sizing by calculation: from the biquad's needs at fclk = 1.6 MHz to the OTA's budget, currents and W/L.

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
import functools
import importlib.util
import math
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from oxstep import specfile  # noqa: E402

# The specification's numbers (from the project's copy, spec/oxstep.yaml)
SPEC = specfile.design_values()
FCLK_HZ = SPEC["fclk_hz"]     # R1: fclk
VDD = SPEC["vdd_v"]           # binding supply
TEMP_C = SPEC["temp_c"]
VOUT_PK_DIFF = SPEC["r1_amplitude_v"]   # R1: peak differential output
R2_LIMIT = SPEC["r2_tolerance"]         # R2: amplitude within this fraction
R5_SUPPLY_MAX_UA = SPEC["r5_supply_max_ua"]
VCM = VDD / 2                 # output and input common mode: mid-supply

# ---------------------------------------------------------------------------------------------
# 1. The biquad's needs: B3's capacitors as blocks/biquad/sizing.py sizes them; the parasitics,
# the non-overlap and the external load are still estimates
T_NONOVERLAP_NS = 10.0        # estimate; the biquad's clock generator sets the real non-overlap
T_EDGE_NS = 1.0               # clock edges in the benches
BIQUAD_DIR = Path(__file__).resolve().parent.parent / "biquad"
# The limits of dc_gain_db and ugf_mhz (and of their _iref figures) come from the budget's first
# derivation, made before B3 was sized, and never change: the thesis's Table 3.10 ratios
# (Practical Design of Analog Sinewave Generators, section 3.3.2 A; not dynamic-range scaled)
# with a 100 fF unit capacitor and an assumed topology (integrator 1: feedback CD, inputs CJ and
# CC, load CA; integrator 2: feedback CB, inputs CA and CF, load CC and the output), with the
# estimates of parasitics and loads of that derivation. derive_first() recomputes it from these
# inputs; FIRST_LIMITS holds the limits it gave, and the sizing stops if the two ever differ.
# B3's drawn capacitors (derive()) give the biquad's need, written beside each limit.
FIRST_BUDGET = {
    "ratios": {"CA": 5.194, "CB": 12.749, "CC": 1.0, "CD": 2.574, "CF": 1.014, "CJ": 2.0},
    "c_unit_ff": 100.0, "q": 5.0, "f_ratio": 1.0 / 16, "c_p_ff": 30.0 + 20.0,
    "c_wire_out_ff": 30.0, "c_ext_load_ff": 200.0, "cmfb_load_ff": 2 * 7.1 ** 2 * 1.5}
FIRST_LIMITS = {"dc_gain_db": 61.6, "ugf_mhz": 17.2}
NEED_BY = "the biquad (B3) with its drawn capacitors, blocks/biquad/sizing.py"


@functools.lru_cache(maxsize=1)
def biquad_sizing():
    """blocks/biquad/sizing.py as a module. Its folder goes on sys.path (as B3 puts it there for
    its filter_design); the file is loaded under its own name, since a plain `import sizing` would
    take whichever sizing.py (this one or B3's) is first on sys.path or already imported."""
    if str(BIQUAD_DIR) not in sys.path:
        sys.path.insert(0, str(BIQUAD_DIR))
    spec = importlib.util.spec_from_file_location("oxstep_ota_uses_biquad_sizing",
                                                  BIQUAD_DIR / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@functools.lru_cache(maxsize=1)
def biquad_caps():
    """B3's numbers this budget uses: its ratios after dynamic-range scaling, its unit capacitor,
    and its capacitors as drawn (fF, kit model typical; CJ = the largest branch CJ4)."""
    bq = biquad_sizing()
    _, scaled, k = bq.ratios()
    unit = bq.unit_capacitor()
    drawn = bq.capacitors()
    c = {name: drawn[name]["c_ff"] for name in ("CA", "CB", "CC", "CD", "CF")}
    c["CJ"] = drawn["CJ4"]["c_ff"]
    return {"ratios": scaled, "scale_k": k, "c_unit_ff": unit["cu_ff"], "unit_side_um": unit["side_um"],
            "c_ff": c, "cj1_ff": drawn["CJ1"]["c_ff"],
            "cj1_area_um2": drawn["CJ1"]["area_um2"],
            "q": bq.Q_POLE, "f_ratio": bq.F_RATIO}
CMIM_FF_PER_UM2 = 1.5         # kit notes: cap_cmim 1.50 fF/um2 typical
CMIM_PAIR_SIGMA_10X10 = 0.13  # kit notes: measured pair ratio sigma (%) of 10x10 um cmim
C_PAR_VG_FF = 30.0            # estimate (still): switches and wiring at each virtual ground
C_IN_OTA_FF = 20.0            # estimate (still): the OTA's own input capacitance (input pair, L=1 um)
C_WIRE_OUT_FF = 30.0          # estimate (still): wiring and switch parasitics at each output
C_EXT_LOAD_FF = 200.0         # estimate (still): what the biquad's output drives (probe/evaluator input)
SWING_MARGIN_V = 0.1          # block budget: swing margin over R1's output level (derivation)
SETTLE_ACCURACY = 1e-3        # settle to 0.1 % within one phase
LINEAR_SETTLE_SHARE = 0.5     # share of the phase given to small-signal settling
SLEW_SHARE = 0.2              # share of the phase given to slewing the largest step
STEP_BIG_V = 0.4              # largest differential output step per phase (bench step)
STEP_SMALL_V = 0.01           # small step for the linear fit (UGF/PM from the step)
R2_SHARE_FINITE_GAIN = 2.0 / 3.0   # share of R2 given to the OTA's finite gain
CM_SHARE_OF_SWING_MARGIN = 0.4   # block budget: share of each output's swing margin for CM error
CM_ERROR_MAX_MV = round(CM_SHARE_OF_SWING_MARGIN * SWING_MARGIN_V / 2 * 1e3, 3)
OTA_SHARE_OF_R5 = 0.3         # block budget: each of the biquad's two OTAs gets this share of R5
SUPPLY_MAX_UA = round(OTA_SHARE_OF_R5 * R5_SUPPLY_MAX_UA, 3)
CMFB_STEP_MV = 50.0           # initial CM error the CMFB bench starts from
CMFB_SETTLE_TOL_MV = 1.0
CMFB_SETTLE_MAX_US = 10.0     # CMFB must recover well inside the biquad's own start-up
PM_MIN_DEG = 60.0


def gm_over_id(kind, l_um, id_per_w_ua_um):
    """gm/Id at a current density, interpolated (in log density) from the measured tables of
    blocks/ota/device_char.json (blocks/ota/characterize.py: mos_tt, 27 C, |Vds| = 0.3 V)."""
    import json
    data = json.loads((Path(__file__).resolve().parent / "device_char.json").read_text())
    rows = data["devices"][kind].get(str(float(l_um)))
    if not rows:
        raise SizingError(f"no measured gm/Id table for {kind} L={l_um} um")
    dens = [r["id_per_w_ua_um"] for r in rows]
    gmid = [r["gm_id"] for r in rows]
    x = math.log(id_per_w_ua_um)
    pts = sorted(zip((math.log(d) for d in dens), gmid))
    if not pts[0][0] <= x <= pts[-1][0]:
        raise SizingError(f"{kind} L={l_um}: density {id_per_w_ua_um:.3g} uA/um outside the table")
    for (x0, g0), (x1, g1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return g0 + (g1 - g0) * (x - x0) / (x1 - x0)
    return pts[-1][1]


def operating_points():
    """Design current, density and measured-table gm/Id of each core device."""
    cur = {"tail": 2 * I_IN_UA, "input": I_IN_UA, "icas": I_IN_UA, "top": I_IN_UA + I_BR_UA,
           "pcas": I_BR_UA, "ncas": I_BR_UA, "sink": I_BR_UA}
    kinds = {"tail": "nmos", "input": "nmos", "icas": "nmos", "top": "pmos", "pcas": "pmos",
             "ncas": "nmos", "sink": "nmos"}
    out = {}
    for k, i in cur.items():
        w, l, _ = CORE[k]
        dens = i / w
        try:
            g = gm_over_id(kinds[k], l, dens)
        except SizingError:
            g = None
        out[k] = {"kind": kinds[k], "i_ua": i, "w_um": w, "l_um": l, "id_per_w_ua_um": dens,
                  "gm_id": g}
    return out


def check_hold_covered(worst, hold):
    """The step bench settles the worst phase-2 integrator; integrator 2's phase 1 (holding V2
    while CA samples it) must be faster (smaller C_Leff/beta), or the bench does not cover it."""
    if not hold["c_over_beta"] < worst["c_over_beta"]:
        raise SizingError(f"integrator 2's phase 1 (CA sampling V2): C_Leff/beta "
                          f"{hold['c_over_beta']:.0f} fF not below the worst phase-2 integrator's "
                          f"{worst['c_over_beta']:.0f} fF: the step bench does not cover it")
    return True


def _settling_budget(beta, cleff):
    """UGF and gm that settle an integrator of feedback factor beta and load cleff to
    SETTLE_ACCURACY in LINEAR_SETTLE_SHARE of the phase."""
    t_phase_ns = 1e9 / FCLK_HZ / 2 - T_NONOVERLAP_NS
    tau_ns = LINEAR_SETTLE_SHARE * t_phase_ns / math.log(1 / SETTLE_ACCURACY)
    f_cl_mhz = 1e3 / (2 * math.pi * tau_ns)
    ugf = f_cl_mhz / beta
    return {"tau_ns": tau_ns, "f_cl_mhz": f_cl_mhz, "ugf_min_mhz": ugf,
            "gm_min_us": 2 * math.pi * ugf * 1e6 * cleff * 1e-15 * 1e6}


def _finite_gain(betas, q, f_ratio):
    """dQ/Q = Q/(omega0 T) * sum((1-beta)/beta) / A = k_q/A; A from the finite gain's share of
    R2, rounded up to 0.1 dB."""
    k_q = q / (2 * math.pi * f_ratio) * sum((1 - b) / b for b in betas)
    a_min = k_q / (R2_LIMIT * R2_SHARE_FINITE_GAIN)
    return {"k_q": k_q, "a_min": a_min, "gain_min_db": math.ceil(20 * math.log10(a_min) * 10) / 10}


def derive_first():
    """The first derivation (FIRST_BUDGET, before B3 was sized): the limits of dc_gain_db and
    ugf_mhz. SizingError if it no longer gives FIRST_LIMITS."""
    fb = FIRST_BUDGET
    r, cu, cp = fb["ratios"], fb["c_unit_ff"], fb["c_p_ff"]
    i1 = {"cf": r["CD"] * cu, "cin": (r["CJ"] + r["CC"]) * cu, "cp": cp,
          "cl": r["CA"] * cu + fb["c_wire_out_ff"] + fb["cmfb_load_ff"]}
    i2 = {"cf": r["CB"] * cu, "cin": (r["CA"] + r["CF"]) * cu, "cp": cp,
          "cl": r["CC"] * cu + fb["c_ext_load_ff"] + fb["c_wire_out_ff"] + fb["cmfb_load_ff"]}
    for i in (i1, i2):
        i["beta"] = i["cf"] / (i["cf"] + i["cin"] + i["cp"])
        i["cleff"] = i["cl"] + i["cf"] * (1 - i["beta"])
        i["c_over_beta"] = i["cleff"] / i["beta"]
    worst = i1 if i1["c_over_beta"] >= i2["c_over_beta"] else i2
    out = {"i1": i1, "i2": i2, "worst": worst,
           **_settling_budget(worst["beta"], worst["cleff"]),
           **_finite_gain((i1["beta"], i2["beta"]), fb["q"], fb["f_ratio"])}
    got = {"dc_gain_db": out["gain_min_db"], "ugf_mhz": math.ceil(out["ugf_min_mhz"] * 10) / 10}
    if got != FIRST_LIMITS:
        raise SizingError(f"the first derivation gives {got}, not the limits it set, "
                          f"{FIRST_LIMITS}: a limit never changes")
    return out


def derive():
    """Every number of the budget, with the arithmetic that gives it. Returns a dict."""
    b3 = biquad_caps()
    c = b3["c_ff"]
    cu = b3["c_unit_ff"]
    period_ns = 1e9 / FCLK_HZ
    t_phase_ns = period_ns / 2 - T_NONOVERLAP_NS
    # unit capacitor (B3's): matching of the smallest array element CJ1 = CJ sin(pi/8) as drawn
    c_small = b3["cj1_ff"]
    area_small = b3["cj1_area_um2"]
    sigma_small = CMIM_PAIR_SIGMA_10X10 / math.sqrt(2) * math.sqrt(100.0 / area_small)
    ktc_uv = math.sqrt(1.380649e-23 * 300.15 / (cu * 1e-15)) * 1e6
    cp = C_PAR_VG_FF + C_IN_OTA_FF
    c2 = C2_SIDE_UM ** 2 * CMIM_FF_PER_UM2
    cmfb_load = c2 + C1_SIDE_UM ** 2 * CMIM_FF_PER_UM2      # C2 always, C1 in phi2
    # B3's topology (blocks/biquad/filter_design.py), per side; both integrators settle in phase 2.
    # Integrator 1: feedback CD; at its virtual ground one array branch (at most CJ) and CA; its
    # output drives CC into integrator 2's virtual ground (taken as ground: the larger load)
    i1 = {"cf": c["CD"], "cin": c["CJ"] + c["CA"], "cp": cp}
    i1["cl"] = c["CC"] + C_WIRE_OUT_FF + cmfb_load
    # Integrator 2: CB and, in phase 2, CF beside it (both from the output to the virtual ground:
    # the feedback); CC at the virtual ground; the output drives the external load
    i2 = {"cf": c["CB"] + c["CF"], "cin": c["CC"], "cp": cp}
    i2["cl"] = C_EXT_LOAD_FF + C_WIRE_OUT_FF + cmfb_load
    # Integrator 2 in phase 1 holds V2 while CA samples it: feedback CB alone, nothing switched to
    # its virtual ground, load CA, the external load and C2
    i2h = {"cf": c["CB"], "cin": 0.0, "cp": cp}
    i2h["cl"] = c["CA"] + C_EXT_LOAD_FF + C_WIRE_OUT_FF + c2
    for i in (i1, i2, i2h):
        i["beta"] = i["cf"] / (i["cf"] + i["cin"] + i["cp"])
        i["cleff"] = i["cl"] + i["cf"] * (1 - i["beta"])
        i["c_over_beta"] = i["cleff"] / i["beta"]
    worst = i1 if i1["c_over_beta"] >= i2["c_over_beta"] else i2
    worst_name = "integrator 1 (feedback CD)" if worst is i1 else "integrator 2 (feedback CB+CF)"
    check_hold_covered(worst, i2h)
    n_tau = math.log(1 / SETTLE_ACCURACY)
    tau_ns = LINEAR_SETTLE_SHARE * t_phase_ns / n_tau
    f_cl_mhz = 1e3 / (2 * math.pi * tau_ns)
    ugf_min = f_cl_mhz / worst["beta"]
    gm_min_us = 2 * math.pi * ugf_min * 1e6 * worst["cleff"] * 1e-15 * 1e6
    slew_min = STEP_BIG_V / (SLEW_SHARE * t_phase_ns * 1e-3)        # V/us, differential
    # finite gain: each integrator's pole moves to 1 - (1-beta)/(beta A); the biquad's damping
    # term (omega0 T / Q) grows by the sum, so dQ/Q = Q/(omega0 T) * sum((1-beta)/beta) / A
    w0t = 2 * math.pi * b3["f_ratio"]
    k_q = b3["q"] / w0t * sum((1 - i["beta"]) / i["beta"] for i in (i1, i2))
    a_min = k_q / (R2_LIMIT * R2_SHARE_FINITE_GAIN)
    gain_min_db = math.ceil(20 * math.log10(a_min) * 10) / 10
    swing = VOUT_PK_DIFF + SWING_MARGIN_V
    # bench load of the open-loop AC: C_L + C_f(1-beta), the CMFB capacitors being inside the cell
    cl_step_ext = worst["cl"] - cmfb_load
    cl_ac = cl_step_ext + worst["cf"] * (1 - worst["beta"])
    return {
        "period_ns": period_ns, "t_phase_ns": t_phase_ns, "c_unit_ff": cu, "b3": b3,
        "c_small_ff": c_small, "sigma_small_pct": sigma_small, "ktc_uv": ktc_uv,
        "i1": i1, "i2": i2, "i2_hold": i2h, "worst": worst, "worst_name": worst_name,
        "cmfb_load_ff": cmfb_load,
        "n_tau": n_tau, "tau_ns": tau_ns, "f_cl_mhz": f_cl_mhz, "ugf_min_mhz": ugf_min,
        "gm_min_us": gm_min_us, "slew_min": slew_min, "k_q": k_q, "a_min": a_min,
        "gain_min_db": gain_min_db, "swing_min": swing, "cl_step_ext_ff": cl_step_ext,
        "cl_ac_ff": cl_ac,
    }


GRID_UM = 0.005
MIN_FINGER_W_UM = 0.15

# ---------------------------------------------------------------------------------------------
# Currents (first cut; see the derivation below for where they come from)
IBIAS_UA = 10.0        # into pin ibias from the bench (later B1)
I_IN_UA = 10.0         # each input transistor
I_BR_UA = 5.0         # each output branch (cascodes and sinks)
I_BIAS_BR_UA = 5.0     # each bias branch and the replica's output branch

# CMFB capacitors (cap_cmim, square, side in um): derived in cmfb_caps()
CLOCK_COUPLING_MAX_FF = 0.5   # net clock-to-CMFB-node coupling the layout is held to (shielded
                              # clock tracks; tests/test_layout.py checks the Magic extraction)
CM_SHARE_CLOCK = 0.2          # share of the CM error budget given to that coupling
CMIM_SIDE_STEP_UM = 0.05


def cmfb_caps():
    """Sense capacitors C2 (each output to the CMFB node) from the clock charge they must absorb:
    a clock edge of VDD through C_cc onto the CMFB node moves the output common mode by
    C_cc VDD / (2 C2) (the loop holds the node; the charge sits on the two C2). With C_cc at the
    layout's limit and CM_SHARE_CLOCK of the CM budget: 2 C2 >= C_cc VDD / (share * CM_max).
    C1 (refresh) equals C2. kT/C of 2 C2 is reported beside it."""
    c2_min = CLOCK_COUPLING_MAX_FF * VDD / (CM_SHARE_CLOCK * CM_ERROR_MAX_MV * 1e-3) / 2
    side = math.ceil(math.sqrt(c2_min / CMIM_FF_PER_UM2) / CMIM_SIDE_STEP_UM - 1e-9) * CMIM_SIDE_STEP_UM
    side = round(side, 3)
    c2 = side ** 2 * CMIM_FF_PER_UM2
    ktc_uv = math.sqrt(1.380649e-23 * 300.15 / (2 * c2 * 1e-15)) * 1e6
    return {"c2_min_ff": c2_min, "side_um": side, "c2_ff": c2, "ktc_uv": ktc_uv,
            "cm_clock_mv": CLOCK_COUPLING_MAX_FF * VDD / (2 * c2) * 1e3}


C1_SIDE_UM = cmfb_caps()["side_um"]
C2_SIDE_UM = C1_SIDE_UM


def _grid(x):
    return round(round(x / GRID_UM) * GRID_UM, 3)


MAX_FINGER_W_UM = 8.0   # wider fingers are split: a 64 um single finger fell outside the models' range


def mos(name, kind, w_um, l_um, ng, d, g, s, group):
    b = "vss" if kind == "nmos" else "vdd"
    ng = max(int(ng), math.ceil(w_um / MAX_FINGER_W_UM - 1e-9))
    fw = _grid(w_um / ng)
    return {"name": name, "kind": kind, "w_um": _grid(fw * ng), "l_um": _grid(l_um), "ng": ng,
            "nets": {"d": d, "g": g, "s": s, "b": b}, "group": group}


def cap(name, side_um, top, bot, group):
    return {"name": name, "kind": "cmim", "w_um": _grid(side_um), "l_um": _grid(side_um), "ng": 1,
            "nets": {"top": top, "bot": bot}, "group": group}


# Core sizes (W total um, L um, fingers). The bias and replica devices are scaled copies.
CORE = {
    "tail":  (12.0, 1.0, 2),   # M0, NMOS, 2*I_IN
    "input": (12.0, 1.0, 2),   # M1, M2, NMOS, I_IN each
    "icas":  (6.0, 0.5, 1),    # M11, M12, NMOS cascodes on the input pair, I_IN each
    "top":   (64.0, 2.0, 8),   # M3, M4, PMOS, I_IN + I_BR each
    "pcas":  (10.0, 1.0, 2),   # M5, M6, PMOS, I_BR
    "ncas":  (8.0, 2.0, 1),    # M7, M8, NMOS, I_BR (first cut 5/2: see below)
    "sink":  (8.0, 3.0, 1),    # M9, M10, NMOS, I_BR (first cut 4/3: see below)
}
VBPC_DIODE = (2.5, 2.0, 1)     # MB6: PMOS diode making vbpc
VBNC_DIODE = (2.0, 4.0, 1)     # MB8: NMOS diode making vbnc (first cut 1.3/4)
# The linear swing over B1's bias spread (ibias 8.5 to 11.5 uA). With the first cut it ended where
# the low-going output's NMOS cascode M7/M8 left saturation: its source sn sits at vbnc - Vgs(M7),
# and the vbnc diode MB8 (strong inversion) lifts sn by 20 mV from 8.5 to 11.5 uA while the sink's
# Vdsat rises by 13 mV; at 11.5 uA (mos_ff) M7 had Vds 0.150 V < Vdsat 0.161 V (PSP vdss, ac bench
# op) at vod = 0.5 V, and the swing was 0.490 V. The sink M9/M10 (Vdsat 0.188 V there, 19 mV to
# spare) left no room to lower sn. Now twice the sink's width (Vdsat 0.157 V), M7/M8 8 um (0.145 V;
# one finger: a second one moved the switch wiring past the layout test's c1a-to-output coupling
# bound) and MB8 widened so that sn falls to 0.186 V: at vod = 0.5 V M7 keeps 24 mV, M7 and the
# PMOS cascode M6 reach their edges together near 0.55 V (swing 0.524 V, mos_ff), and at 8.5 uA
# the sinks keep 21 mV over their Vdsat (the gain falls steeply below about 10 mV).
VBIC_DIODE = (1.0, 1.0, 1)     # MB10, MB11: stacked NMOS diodes making vbic
# CMFB switches: minimum L; W from the antenna rule (the kit's Ant.b: on a net without diffusion
# the metal, summed over all layers, at most ANT_B_RATIO times the gate area). A clock net holds
# switch gates only and its Metal3 track runs across both halves of the core to the P and the N
# side's switches: CLOCK_NET_METAL_UM2, the largest clock net's metal on this layout (phi2:
# 32.1 um2, read with klayout.db from the GDS of the layout step), with ANTENNA_MARGIN; the DRC
# step's antenna deck checks the result. phi1 and phi2 each drive four NMOS gates, phi1b and phi2b
# two PMOS gates.
ANT_B_RATIO = 200.0
CLOCK_NET_METAL_UM2 = 33.0
ANTENNA_MARGIN = 1.5
SWITCH_L_UM = 0.13


def switch_width(n_gates):
    """Width of each of n_gates switches on one clock net so that the net meets the antenna rule
    with ANTENNA_MARGIN, rounded up to 0.1 um, at least 0.3 um."""
    area = ANTENNA_MARGIN * CLOCK_NET_METAL_UM2 / ANT_B_RATIO / n_gates
    return max(0.3, math.ceil(area / SWITCH_L_UM * 10 - 1e-9) / 10)


SWITCH_N = (switch_width(4), SWITCH_L_UM, 1)
SWITCH_P = (switch_width(2), SWITCH_L_UM, 1)


def _scaled(kind_key, ratio, ng=1):
    w, l, _ = CORE[kind_key]
    return w * ratio, l, ng


def devices():
    """The OTA's devices. Nets: pins of block.yaml plus internal nets
    tail, fp/fn (fold nodes), sp/sn (sink drains), vbp, vbpc, vbnc, vbref, replica nets r*,
    bias-chain nets, CMFB capacitor plates c1ap/c1an (output side) and c1bp/c1bn (control side).
    The tail and the mirrors' gate net is the ibias pin itself (diode through a cascode)."""
    d = []
    C = CORE
    # --- core: NMOS input pair, tail, PMOS fold sources, cascodes, NMOS sinks -----------------
    d.append(mos("M0", "nmos", *C["tail"], "tail", "ibias", "vss", "tail"))
    # inp up -> fn down -> outn down (outn hangs from fn through the PMOS cascode): outp follows inp
    d.append(mos("M1", "nmos", *C["input"], "dn", "inp", "tail", "input"))
    d.append(mos("M2", "nmos", *C["input"], "dp", "inn", "tail", "input"))
    d.append(mos("M11", "nmos", *C["icas"], "fn", "vbic", "dn", "icas"))
    d.append(mos("M12", "nmos", *C["icas"], "fp", "vbic", "dp", "icas"))
    d.append(mos("M3", "pmos", *C["top"], "fn", "vbp", "vdd", "top"))
    d.append(mos("M4", "pmos", *C["top"], "fp", "vbp", "vdd", "top"))
    d.append(mos("M5", "pmos", *C["pcas"], "outn", "vbpc", "fn", "pcas"))
    d.append(mos("M6", "pmos", *C["pcas"], "outp", "vbpc", "fp", "pcas"))
    d.append(mos("M7", "nmos", *C["ncas"], "outn", "vbnc", "sn", "ncas"))
    d.append(mos("M8", "nmos", *C["ncas"], "outp", "vbnc", "sp", "ncas"))
    d.append(mos("M9", "nmos", *C["sink"], "sn", "cmfb", "vss", "sink"))
    d.append(mos("M10", "nmos", *C["sink"], "sp", "cmfb", "vss", "sink"))
    # --- bias from ibias -----------------------------------------------------------------------
    kt = IBIAS_UA / (2 * I_IN_UA)            # ibias diode against the tail
    kb = I_BIAS_BR_UA / (2 * I_IN_UA)        # bias branch NMOS against the tail
    kp = I_BIAS_BR_UA / (I_IN_UA + I_BR_UA)  # bias branch PMOS against a top source
    kc = I_BIAS_BR_UA / I_BR_UA              # bias branch cascode against a core cascode
    # ibias diode, cascoded so that its Vds is near the tail's
    d.append(mos("MB1", "nmos", *_scaled("tail", kt), "nb1", "ibias", "vss", "bias"))
    d.append(mos("MB1C", "nmos", *_scaled("ncas", IBIAS_UA / I_BR_UA), "ibias", "vbnc", "nb1",
                 "bias"))
    # vbp: PMOS replica of a top source with its cascode, diode-connected through the cascode
    d.append(mos("MB2", "nmos", *_scaled("tail", kb), "vbp", "ibias", "vss", "bias"))
    d.append(mos("MB3", "pmos", *_scaled("top", kp), "pb3", "vbp", "vdd", "bias"))
    d.append(mos("MB4", "pmos", *_scaled("pcas", kc), "vbp", "vbpc", "pb3", "bias"))
    # vbpc: PMOS diode
    d.append(mos("MB5", "nmos", *_scaled("tail", kb), "vbpc", "ibias", "vss", "bias"))
    d.append(mos("MB6", "pmos", *VBPC_DIODE, "vbpc", "vbpc", "vdd", "bias"))
    # vbnc: NMOS diode fed from a PMOS mirror
    d.append(mos("MB7", "pmos", *_scaled("top", kp), "vbnc", "vbp", "vdd", "bias"))
    d.append(mos("MB8", "nmos", *VBNC_DIODE, "vbnc", "vbnc", "vss", "bias"))
    # vbic: two stacked NMOS diodes fed from a PMOS mirror
    d.append(mos("MB9", "pmos", *_scaled("top", kp), "vbic", "vbp", "vdd", "bias"))
    d.append(mos("MB10", "nmos", *VBIC_DIODE, "vbic", "vbic", "nb10", "bias"))
    d.append(mos("MB11", "nmos", *VBIC_DIODE, "nb10", "nb10", "vss", "bias"))
    # --- CMFB reference: scaled replica of one half of the OTA ---------------------------------
    # top source at I_IN+I_BR scaled by kr; input and tail replicas take I_IN*kr; the rest flows
    # through both cascode replicas into the sink replica, whose gate (vbref) is its diode node.
    kr = I_BIAS_BR_UA / I_BR_UA
    d.append(mos("MR3", "pmos", *_scaled("top", kr), "rf", "vbp", "vdd", "replica"))
    d.append(mos("MR1C", "nmos", *_scaled("icas", kr), "rf", "vbic", "rd", "replica"))
    d.append(mos("MR1", "nmos", *_scaled("input", kr), "rd", "vcm", "rt", "replica"))
    d.append(mos("MR0", "nmos", *_scaled("tail", kr / 2), "rt", "ibias", "vss", "replica"))
    d.append(mos("MR5", "pmos", *_scaled("pcas", kr), "vbref", "vbpc", "rf", "replica"))
    d.append(mos("MR7", "nmos", *_scaled("ncas", kr), "vbref", "vbnc", "rs", "replica"))
    d.append(mos("MR9", "nmos", *_scaled("sink", kr), "rs", "vbref", "vss", "replica"))
    # --- dynamic SC CMFB ---------------------------------------------------------------------
    # every P/N couple is a group of two, so that the layout places it mirrored about the row's
    # centre and routes its two nets on adjacent tracks of equal span (equal parasitics)
    for side, out in (("p", "outp"), ("n", "outn")):
        a, b, s = f"c1a{side}", f"c1b{side}", side.upper()
        d.append(cap(f"C2{s}", C2_SIDE_UM, out, "cmfb", "cmfb_c2"))
        d.append(cap(f"C1{s}", C1_SIDE_UM, a, b, "cmfb_c1"))
        # output-side plate: transmission gates to vcm (phi1) and to the output (phi2)
        d.append(mos(f"MS1N{s}", "nmos", *SWITCH_N, a, "phi1", "vcm", "cmfb_s1n"))
        d.append(mos(f"MS1P{s}", "pmos", *SWITCH_P, a, "phi1b", "vcm", "cmfb_s1p"))
        d.append(mos(f"MS2N{s}", "nmos", *SWITCH_N, a, "phi2", out, "cmfb_s2n"))
        d.append(mos(f"MS2P{s}", "pmos", *SWITCH_P, a, "phi2b", out, "cmfb_s2p"))
        # control-side plate (about 0.4 V): NMOS switches to vbref (phi1) and to cmfb (phi2)
        d.append(mos(f"MS3{s}", "nmos", *SWITCH_N, b, "phi1", "vbref", "cmfb_s3"))
        d.append(mos(f"MS4{s}", "nmos", *SWITCH_N, b, "phi2", "cmfb", "cmfb_s4"))
    # the layout engine keeps clock tracks apart from every other track (net class "clock")
    for dv in d:
        if dv["group"].startswith("cmfb_s"):
            dv["net_class"] = {"g": "clock"}
    check_devices(d)
    return d


def op_bias():
    """Pin bias of the extraction step's operating-point check (oxstep.pex): the design's bias
    current into ibias, vcm and both inputs at VCM, phase 1 closed, outputs open; the cmfb pin is
    left to the check's default (VDD/2 through 100 kOhm), as it has no DC path of its own."""
    return {"ibias": ("i", IBIAS_UA * 1e-6), "vcm": ("v", VCM), "inp": ("v", VCM),
            "inn": ("v", VCM), "phi1": ("v", VDD), "phi1b": ("v", 0.0), "phi2": ("v", 0.0),
            "phi2b": ("v", VDD), "outp": ("open",), "outn": ("open",)}


class SizingError(ValueError):
    pass


def check_devices(devs):
    """The device list against the kit's grid and minimum sizes (oxstep.netlist.check_devices)."""
    from oxstep import netlist
    return netlist.check_devices(devs, SizingError, grid_um=GRID_UM)


# ---------------------------------------------------------------------------------------------
# Bench conditions (template values for blocks/ota/benches/*.cir.j2)
L_BIG_H = 1e9
SWING_TARGETS = [0.0, 0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.4, -0.4, 0.45, -0.45, 0.5, -0.5,
                 0.55, -0.55, 0.6, -0.6, 0.65, -0.65, 0.7, -0.7, 0.8, -0.8]
SWING_DROP_DB = 6.0
CMFB_PERIODS = 20
SUPPLY_PERIODS = 12
CMBAL_PERIODS = 12
# tones bench: open-loop gain and phase at octave-spaced tones around the loop's crossings
# (2 MHz to 64 MHz: |A| = 1/beta and |A| = 1 stay between tones for a UGF from about 5 MHz up,
# well below the limit, so that a mis-sized OTA still gets its cross-check)
TONES_MHZ = [2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0]   # whole periods in 500 ns
TONE_AMP_V = 0.5e-3           # on each input (1 mV differential per tone): small-signal
TONE_FIT_FROM_NS = 500.0      # fit window [from, stop]: one period of the lowest tone
TONE_TSTOP_NS = 1000.0


# The benches' DC common-mode loop on pin cmfb (bench-only): drive = CM_LOOP_V0 + CM_LOOP_GAIN *
# (output common mode - target), within the rails. With phase 2 held high, ngspice's operating
# point failed to converge at some corners of the mis-sized OTA of fault F5 (gmin and source
# stepping, then a transient op that had not settled; lower loop gains and first guesses each
# failed at another corner); the AC and tones benches then open the loop and find its drive by
# bisection (CM_BISECT_STEPS plain operating points, each of which converged).
CM_LOOP_V0 = 0.4
CM_LOOP_GAIN = 50
CM_BISECT_STEPS = 24


def bench_context():
    dv = derive()
    w = dv["worst"]
    per = dv["period_ns"]
    half = per / 2
    t_on = dv["t_phase_ns"]
    # steps at the start of phase 2 (after its rising edge) of periods 1, 2 and 3
    t_steps = [k * per + half + T_EDGE_NS for k in (1, 2, 3)]
    s_big = STEP_BIG_V * w["cf"] / w["cin"]
    s_small = STEP_SMALL_V * w["cf"] / w["cin"]
    levels = [0.0, s_big, 0.0, s_small]

    def pwl(sign):
        pts, level = ["0 0"], 0.0
        for tk, new in zip(t_steps, levels[1:]):
            pts.append(f"{tk:.3f}n {sign * level / 2:.6f}")
            pts.append(f"{tk + T_EDGE_NS:.3f}n {sign * new / 2:.6f}")
            level = new
        return " ".join(pts)

    windows = [(tk + T_EDGE_NS, tk + per - 20.0) for tk in t_steps]
    i_slew_ua = I_IN_UA + min(I_IN_UA, I_BR_UA)
    return {
        "vdd": VDD, "vcm": VCM, "temp": TEMP_C, "ibias_ua": IBIAS_UA,
        # ac_iref: B1's second output into a diode of the OTA's ibias diode MB1's size
        "ibias_load_w_um": _scaled("tail", IBIAS_UA / (2 * I_IN_UA))[0],
        "ibias_load_l_um": _scaled("tail", IBIAS_UA / (2 * I_IN_UA))[1],
        "period_ns": per, "half_ns": half, "t_on_ns": t_on, "t_edge_ns": T_EDGE_NS,
        "t_off1_ns": per - t_on - 2 * T_EDGE_NS, "t_on2_ns": t_on - T_EDGE_NS,
        "l_big": f"{L_BIG_H:g}", "t_release": "1p", "op_cm_tol_v": 0.02, "cm_v0": CM_LOOP_V0, "cm_k": CM_LOOP_GAIN, "cm_bisect_steps": CM_BISECT_STEPS, "fb_gain": 1.0,
        "cl_ac_ff": round(dv["cl_ac_ff"], 2), "inv_beta_db": round(-20 * math.log10(w["beta"]), 4),
        "beta": w["beta"], "worst_name": dv["worst_name"],
        "ac_points_per_dec": 20, "swing_targets": SWING_TARGETS, "swing_f_hz": 1.0,
        "swing_drop_db": SWING_DROP_DB,
        "dc_vid_from": -0.008, "dc_vid_to": 0.008, "dc_vid_step": 4e-6,
        "cin_ff": round(w["cin"], 2), "cf_ff": round(w["cf"], 2), "cp_ext_ff": C_PAR_VG_FF,
        "cl_step_ff": round(dv["cl_step_ext_ff"], 2),
        "step_pwl_p": pwl(+1), "step_pwl_n": pwl(-1),
        "tones_hz": [f * 1e6 for f in TONES_MHZ], "tone_amp_v": TONE_AMP_V,
        "tone_tstep_ns": 0.05, "tone_tstop_ns": TONE_TSTOP_NS, "tone_fit_from_ns": TONE_FIT_FROM_NS,
        "step_tstep_ns": 0.5,
        "step_tstop_ns": round(t_steps[-1] + per, 3),
        "step_windows_ns": windows, "settle_tol": SETTLE_ACCURACY, "final_span_ns": 100.0,
        "step_big_v": STEP_BIG_V,
        # the step bench's integrator per side (cp and cl with the design's estimates of the OTA's
        # input and the CMFB capacitors) and the design slew current: the settling prediction's
        "settle_caps_ff": {k: w[k] for k in ("cf", "cin", "cp", "cl")},
        "slew_current_ua": i_slew_ua,
        "slew_span_ns": 150.0, "slew_window_ns": 4.0,
        "slew_predicted_v_per_us": 2 * i_slew_ua / 2 / dv["worst"]["cleff"] * 1e3,
        "clk_tstep_ns": 2.0, "cmfb_step_mv": CMFB_STEP_MV, "cmfb_step_v": CMFB_STEP_MV / 1e3,
        "cmfb_tstop_ns": CMFB_PERIODS * per, "cmfb_periods": CMFB_PERIODS,
        "t_sample_ns": t_on - 5.0, "cmfb_tol_v": CMFB_SETTLE_TOL_MV / 1e3,
        "supply_tstop_ns": SUPPLY_PERIODS * per, "supply_avg_from_ns": 4 * per,
        "cmbal_in_shift_v": w["beta"] * CMFB_STEP_MV / 1e3, "cmbal_tstop_ns": CMBAL_PERIODS * per,
    }


# ---------------------------------------------------------------------------------------------
# The budget: blocks/ota/datasheet.yaml
BENCHES = {
    "ac": "open-loop AC at the operating point held by the bench's DC loops (differential on the "
          "inputs, common mode on pin cmfb, both behind 1e9 H, drives held between the rails; "
          "where the common mode is not held, the loop is opened and its drive found by "
          "bisection); "
          "outputs loaded with C_L + C_f(1-beta) of the worst integrator; phi1 held high (the "
          "CMFB refresh capacitors C1 off the outputs); then op + AC at 1 Hz with the "
          "differential loop holding each output level of swing_targets",
    "ac_phi2": "as ac with phi2 held high (C1 across C2, on the outputs: the phase in which the "
               "integrator settles)",
    "tones": "the open loop of ac (same loads and DC loops, phi1 high) driven by ten 1 mV "
             "differential tones at 2, 4, 6, 8, 12, 16, 24, 32, 48 and 64 MHz in one 1 us "
             "transient; vod/vid fitted at each tone over the last 500 ns (whole periods of each); "
             "|A| = 1 and |A| = 1/beta interpolated between tones (log gain and phase linear in "
             "log f)",
    "tones_phi2": "as tones with phi2 held high",
    "ac_iref": "as ac (phi1 held high, same loads and DC loops) with the OTA's ibias pin fed by "
               "B1's output iout1 (blocks/iref, the netlist of the same source, on the bench's "
               "vdd and vss) in place of the ideal source; B1's iout2 into a diode-connected "
               "NMOS of the OTA's ibias diode size; 0 V ammeters on both outputs and the OTA's "
               "vdd pin",
    "dc": "open-loop DC sweep of the differential input (4 uV steps, +-8 mV) with the common mode "
          "held on pin cmfb; gain at vod = 0 and incremental gain against output level",
    "step": "the worst integrator's capacitors around the OTA, CMFB clocked at fclk: 0.4 V "
            "differential output step up and down at the start of phase 2; settling to 0.1 % "
            "and slew",
    "cmfb": "the worst integrator's capacitors around the OTA (inputs at vcm through C_in), CMFB "
            "clocked at fclk for 20 periods from an operating point whose output common mode is "
            "50 mV above vcm; output common mode against vcm",
    "supply": "the same integrator; supply current at the operating point (phi1 high) and "
              "averaged over 8 periods of a clocked transient",
    "cmbal": "the same integrator, CMFB clocked for 12 periods from balance (output common mode "
             "at vcm) with the inputs beta x 50 mV below vcm, where the cmfb bench's inputs end; "
             "output common mode against vcm over the last period",
}


def _f(x, nd=3):
    return float(f"{x:.{nd}g}") if isinstance(x, float) else x


def datasheet():
    """The OTA's budget with the derivation that produced it (deterministic: no simulation)."""
    dv = derive()
    w, i1, i2 = dv["worst"], dv["i1"], dv["i2"]
    tph = dv["t_phase_ns"]
    ctx = bench_context()
    cu = dv["c_unit_ff"]
    ops = operating_points()
    cc = cmfb_caps()

    def integ(name, i):
        return (f"{name}: C_f {i['cf']:.1f} fF, C_in {i['cin']:.1f} fF, C_p {i['cp']:.1f} fF, "
                f"beta = C_f/(C_f+C_in+C_p) = {i['beta']:.3f}; C_L {i['cl']:.1f} fF, "
                f"C_Leff = C_L + C_f(1-beta) = {i['cleff']:.1f} fF; C_Leff/beta = "
                f"{i['c_over_beta']:.0f} fF")

    b3, first = dv["b3"], derive_first()
    f1, f2, fw = first["i1"], first["i2"], first["worst"]
    r, c = b3["ratios"], b3["c_ff"]
    rat = ", ".join(f"{k} {r[k]:.3f}" for k in ("CA", "CB", "CC", "CD", "CF", "CJ"))
    drawn = ", ".join(f"{k} {c[k]:.1f}" for k in ("CA", "CB", "CC", "CD", "CF", "CJ"))
    caps = (
        f"Biquad: B3 as sized by blocks/biquad/sizing.py, the fully differential Fleischer-Laker "
        f"low-pass of blocks/biquad/filter_design.py (Practical Design of Analog Sinewave "
        f"Generators, section 3.3.2 A: f0 = fclk/16, Q = {b3['q']:g}, 6 dB at f0), its ratios after "
        f"dynamic-range scaling (CD and CC times {b3['scale_k']:.3f}): {rat}. Unit capacitor C_u = "
        f"{cu:.1f} fF (B3's: the smallest {b3['unit_side_um']:g} um square cap_cmim that keeps the "
        f"kT/C noise within its budget per FFT bin); drawn per side (kit model, typical, fF): "
        f"{drawn} (CJ: the largest branch CJ4). Input array (section 3.3.2 B): C_jk = CJ "
        f"sin(k pi/8), k = 1..4; the smallest, CJ1 = {dv['c_small_ff']:.1f} fF "
        f"({b3['cj1_area_um2']:.0f} um2 of cap_cmim), has a sigma of {dv['sigma_small_pct']:.2f} % "
        f"from the kit notes' 0.13 % pair sigma at 10x10 um (the thesis asks below 1 % step error "
        f"for 70 dB); kT/C of C_u is {dv['ktc_uv']:.0f} uV rms. "
        f"Parasitics, still estimates: {C_PAR_VG_FF:.0f} fF switches and wiring plus "
        f"{C_IN_OTA_FF:.0f} fF OTA input at each virtual ground; {C_WIRE_OUT_FF:.0f} fF at each "
        f"output; the biquad output drives an estimated {C_EXT_LOAD_FF:.0f} fF. The CMFB "
        f"capacitors in the OTA's cell, C2 (always) and C1 (phase 2), add "
        f"{dv['cmfb_load_ff']:.0f} fF per output. These capacitors load the benches and give the "
        f"biquad's need. The limits of dc_gain_db and ugf_mhz come from the budget's first "
        f"derivation, made before B3 was sized, and do not change: Table 3.10's ratios unscaled ("
        + ", ".join(f"{k} {v:g}" for k, v in FIRST_BUDGET["ratios"].items())
        + f"), C_u {FIRST_BUDGET['c_unit_ff']:g} fF and an assumed topology (integrator 1: "
        f"feedback CD, inputs CJ and CC, load CA; integrator 2: feedback CB, inputs CA and CF, "
        f"load CC and the output), the same parasitic estimates; integrator 1 beta "
        f"{f1['beta']:.4f}, C_L {f1['cl']:.1f} fF, C_Leff {f1['cleff']:.1f} fF, C_Leff/beta "
        f"{f1['c_over_beta']:.0f} fF (the worst); integrator 2 beta {f2['beta']:.4f}: UGF >= "
        f"{first['ugf_min_mhz']:.2f} MHz (limit {FIRST_LIMITS['ugf_mhz']:g} MHz), gm >= "
        f"{first['gm_min_us']:.0f} uS, gain >= {first['gain_min_db']:g} dB (limit "
        f"{FIRST_LIMITS['dc_gain_db']:g} dB). With B3's drawn capacitors the biquad needs UGF >= "
        f"{dv['ugf_min_mhz']:.2f} MHz and gain >= {dv['gain_min_db']:g} dB: the limits hold both.")
    worst_txt = (f"{integ('Integrator 1 in phase 2 (feedback CD; at its virtual ground CJ at its largest level and CA; load CC into integrator 2, whose virtual ground is taken as ground)', i1)}. "
                 f"{integ('Integrator 2 in phase 2 (feedback CB with CF beside it; at its virtual ground CC; load the output)', i2)}. "
                 f"Worst (largest C_Leff/beta, slowest): {dv['worst_name']}. "
                 f"{integ('Integrator 2 in phase 1, holding V2 while CA samples it (feedback CB; nothing switched to its virtual ground; load CA, the output and C2)', dv['i2_hold'])}: "
                 f"faster than the worst, so the phase-2 budget holds it.")
    settle = (f"fclk = {FCLK_HZ / 1e6:g} MHz, period {dv['period_ns']:.1f} ns; one phase minus an "
              f"estimated {T_NONOVERLAP_NS:g} ns non-overlap: t_phase = {tph:.1f} ns. Settling to "
              f"0.1 % takes ln(1000) = {dv['n_tau']:.2f} time constants; half of t_phase goes to "
              f"small-signal settling (the rest to slewing, the second pole and parasitics after "
              f"extraction): tau <= {dv['tau_ns']:.1f} ns, closed-loop bandwidth >= "
              f"{dv['f_cl_mhz']:.2f} MHz. Limit (the first derivation, before B3 was sized: worst "
              f"integrator 1 of Table 3.10's ratios, beta {fw['beta']:.4f}, C_Leff "
              f"{fw['cleff']:.1f} fF): UGF with the worst load >= f_cl/beta = "
              f"{first['ugf_min_mhz']:.2f} MHz, rounded up to {FIRST_LIMITS['ugf_mhz']:g} MHz (gm "
              f">= 2 pi UGF C_Leff = {first['gm_min_us']:.0f} uS); it does not change. The "
              f"biquad's need (B3's drawn capacitors: {dv['worst_name']}, beta {w['beta']:.4f}, "
              f"C_Leff {w['cleff']:.1f} fF): UGF >= {dv['ugf_min_mhz']:.2f} MHz, rounded up to "
              f"{math.ceil(dv['ugf_min_mhz'] * 10) / 10:g} MHz (gm >= {dv['gm_min_us']:.0f} uS), "
              f"below the limit.")
    need_ugf = (f"The worst integrator with B3's drawn capacitors, {dv['worst_name']}: beta = "
                f"{w['beta']:.4f}, C_Leff = {w['cleff']:.1f} fF; settling to 0.1 % in half of "
                f"t_phase = {tph:.1f} ns needs tau <= {dv['tau_ns']:.1f} ns, closed-loop bandwidth "
                f">= {dv['f_cl_mhz']:.2f} MHz, UGF >= f_cl/beta = {dv['ugf_min_mhz']:.2f} MHz, "
                f"rounded up to {math.ceil(dv['ugf_min_mhz'] * 10) / 10:g} MHz (gm >= "
                f"{dv['gm_min_us']:.0f} uS).")
    need_gain = (f"dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A with B3's drawn capacitors (beta "
                 f"{i1['beta']:.4f} and {i2['beta']:.4f} for integrators 1 and 2 in phase 2): "
                 f"{dv['k_q']:.1f}/A; the finite gain's {R2_SHARE_FINITE_GAIN:.2f} of R2's "
                 f"{R2_LIMIT * 100:.0f} %: A >= {dv['a_min']:.0f} = "
                 f"{20 * math.log10(dv['a_min']):.2f} dB, rounded up to {dv['gain_min_db']:g} dB.")
    figs = {
        "dc_gain_db": {
            "description": "open-loop differential DC gain at balance", "unit": "dB",
            "min": FIRST_LIMITS["dc_gain_db"],
            "need": {"min": dv["gain_min_db"], "by": NEED_BY, "derivation": need_gain},
            "bench": "ac, ac_phi2 (|A| at 1 Hz; the lower of the two)",
            "crosscheck": "dc: slope of the open-loop DC transfer at vod = 0",
            "crosscheck_tol": {"abs": 0.5},
            "crosscheck_tol_why": "two readings of one DC transfer (AC at 1 Hz and a DC sweep's "
                                  "slope) agree to a few thousandths of a dB; 0.5 dB also holds a "
                                  "sweep step's rounding, and a factor of 2 (6.02 dB) is far out",
            "derivation": (
                f"A finite gain A moves each integrator's pole to 1 - (1-beta)/(beta A); the "
                f"biquad's damping term omega0 T/Q (omega0 T = 2 pi/16) grows by the sum, so "
                f"dQ/Q = Q/(omega0 T) * sum((1-beta)/beta)/A, and the amplitude at f0 moves with "
                f"Q; the finite gain gets {R2_SHARE_FINITE_GAIN:.2f} of R2's "
                f"{R2_LIMIT * 100:.0f} %. Limit (the first derivation, before B3 was sized: "
                f"Table 3.10's ratios unscaled, C_u {FIRST_BUDGET['c_unit_ff']:g} fF, beta "
                f"{f1['beta']:.4f} and {f2['beta']:.4f}): {first['k_q']:.1f}/A, A >= "
                f"{first['a_min']:.0f} = {20 * math.log10(first['a_min']):.2f} dB, rounded up to "
                f"{FIRST_LIMITS['dc_gain_db']:g} dB; it does not change. The biquad's need (B3's "
                f"drawn capacitors, beta {i1['beta']:.4f} and {i2['beta']:.4f}): "
                f"{dv['k_q']:.1f}/A, A >= {dv['a_min']:.0f} = "
                f"{20 * math.log10(dv['a_min']):.2f} dB, {dv['gain_min_db']:g} dB, below the "
                f"limit.")},
        "ugf_mhz": {
            "description": "unity-gain frequency with the worst integrator's load C_L + C_f(1-beta), "
                           "the lower of the two static clock phases",
            "unit": "MHz", "min": FIRST_LIMITS["ugf_mhz"],
            "need": {"min": round(math.ceil(dv["ugf_min_mhz"] * 10) / 10, 1), "by": NEED_BY,
                     "derivation": need_ugf},
            "bench": "ac, ac_phi2",
            "crosscheck": "tones (or tones_phi2, the phase of the figure): |vod/vid| = 1 "
                          "interpolated between the transient's tones",
            "crosscheck_tol": {"ratio": [0.95, 1.05]},
            "crosscheck_tol_why": "interpolating log|A| linearly in log f between tones half an "
                                  "octave apart errs by well under 1 % for a two-pole loop "
                                  "(tests/test_measure.py checks 1.5 % at octave spacing); 5 % "
                                  "also holds the CMFB switches' doublet in phase 2",
            "derivation": settle},
        "phase_margin_deg": {
            "description": "phase margin at the UGF (unity feedback, the worst case of any beta), "
                           "the lower of the two static clock phases",
            "unit": "deg", "min": PM_MIN_DEG, "bench": "ac, ac_phi2",
            "crosscheck": "tones (or tones_phi2, the phase of the figure): 180 deg plus the phase "
                          "of vod/vid interpolated at its |A| = 1",
            "crosscheck_tol": {"abs": 3.0},
            "crosscheck_tol_why": "the phase interpolated between the tones errs by under 1 deg "
                                  "for a two-pole loop (tests/test_measure.py); 3 deg holds the "
                                  "crossing's own error times the phase slope",
            "derivation": (f"{PM_MIN_DEG:g} deg keeps the closed loop (beta = {w['beta']:.3f}) free "
                           f"of ringing and its 0.1 % settling within a few of the time constants "
                           f"above; held at unity feedback, which any beta < 1 only improves.")},
        "pm_beta_deg": {
            "description": "phase margin of the loop gain beta*A of the worst integrator, the "
                           "lower of the two static clock phases",
            "unit": "deg", "min": PM_MIN_DEG, "bench": "ac, ac_phi2 (phase at |A| = 1/beta)",
            "crosscheck": "tones (or tones_phi2): 180 deg plus the phase of vod/vid "
                          "interpolated at |A| = 1/beta",
            "crosscheck_tol": {"abs": 3.0},
            "crosscheck_tol_why": "as phase_margin_deg",
            "derivation": "the margin of the loop that actually settles; not below the unity-"
                          "feedback limit."},
        "settling_ns": {
            "description": "settling of the 0.4 V differential output step to 0.1 %, worst of up "
                           "and down, in the worst integrator with the CMFB clocked (the input "
                           "edge first moves the output the other way, so the output runs about "
                           "0.67 V; the 0.1 % band is of that run)",
            "unit": "ns", "max": round(tph, 1), "bench": "step",
            "crosscheck": "ac_phi2 (the settling phase) with the design slew current and the load "
                          "the step sees: the netlist's own capacitance at the virtual grounds "
                          "and the outputs (capacitor elements on inp/inn and outp/outn, the "
                          "coupling between the two sides twice; none in the schematic netlist) "
                          "lowers beta to beta' and raises the load to C' = C_L + C_out + "
                          "C_f(1-beta'); f_beta (|A| = 1/beta) scaled by beta'/beta and the AC "
                          "bench's load over C'; tau = 1/s1, s1 the slower pole of the closed "
                          "loop of w_c/(s (1 + s/p2)), p2 = w_beta/tan(90 deg - pm_beta) from "
                          "the phase margin at f_beta; the input step first moves the output the "
                          "other way by y (capacitive division), so the step runs V + y = 0.4 V "
                          "+ y and its band is 0.1 % of that; it slews at SR = I/C' until its "
                          "error is SR tau, then settles linearly: t = (V + y - SR tau)/SR + tau "
                          "ln(SR tau/(0.001 (V + y)))",
            "crosscheck_tol": {"ratio": [0.8, 1.25]},
            "crosscheck_tol_why": "the prediction leaves out the slew recovery of the OTA's "
                                  "internal nodes (fold and bias nodes), which carry more "
                                  "capacitance after extraction: the extracted step overshoots "
                                  "by about 2 % after slewing and settles later than predicted. "
                                  "Over the 45 corners on both netlists (`make flow BLOCK=ota "
                                  "FORM=full JOBS=3` at 7a1299b, this prediction computed from "
                                  "that run's benches) the step's settling was 0.898 to 0.999 "
                                  "times it on the schematic and 1.140 to 1.229 times it on the "
                                  "extracted netlist (the prediction of 7a1299b, without the "
                                  "second pole: 0.798 to 0.884 and 0.944 to 1.051; the one "
                                  "before, with the design load and a 0.4 V run: 0.952 to 1.057 "
                                  "and 1.143 to 1.270); 0.8 to 1.25 holds that and rejects a "
                                  "factor of 2 either way",
            "derivation": (f"{worst_txt} The step must settle within one phase: t_phase = "
                           f"{tph:.1f} ns. The bench step {STEP_BIG_V} V is the largest differential "
                           f"output change per phase assumed for the biquad (its 0.4 V peak tone "
                           f"changes by at most 2 pi/16 of its peak per clock; the 16-level input "
                           f"steps add to it).")},
        "slew_v_per_us": {
            "description": "differential slew rate of the large step, worst of up and down",
            "unit": "V/us", "min": round(math.ceil(dv["slew_min"] * 10) / 10, 1), "bench": "step",
            "crosscheck": "design currents over load: (I_in + min(I_in, I_br))/C_Leff",
            "crosscheck_tol": {"ratio": [0.7, 1.4]},
            "crosscheck_tol_why": "the computation takes the design currents and the estimated "
                                  "load; the extracted wiring adds load (about 0.8 times on the "
                                  "extracted netlist); a factor of 2 either way is outside",
            "derivation": (f"Slewing the {STEP_BIG_V} V step may take {SLEW_SHARE * 100:.0f} % of "
                           f"t_phase: SR >= {STEP_BIG_V}/({SLEW_SHARE} * {tph:.1f} ns) = "
                           f"{dv['slew_min']:.2f} V/us differential.")},
        "swing_vpk_diff": {
            "description": "linear swing: the smaller output level (peak differential), positive "
                           "or negative, at which the incremental open-loop gain is "
                           f"{SWING_DROP_DB:g} dB below its value at balance",
            "unit": "V", "min": round(dv["swing_min"], 3),
            "bench": "ac, ac_phi2 (gain at output levels; the lower of the two)",
            "crosscheck": "dc: incremental gain from the DC transfer sweep",
            "crosscheck_tol": {"abs": 0.05},
            "crosscheck_tol_why": "two readings of the same DC transfer (gain at held output "
                                  "levels, and the sweep's differences smoothed over 5 points); "
                                  "they agree within about 5 mV; 50 mV is a tenth of the figure",
            "derivation": (f"R1 wants {VOUT_PK_DIFF} V peak differential; {SWING_MARGIN_V} V margin "
                           f"for the internal integrator's level and corners: "
                           f"{dv['swing_min']:.2f} V. At the edge the gain is half its balance "
                           f"value, so the finite-gain error there is twice that of dc_gain_db.")},
        "cm_error_mv": {
            "description": "largest |output common mode - vcm| over the last clock period after "
                           "20 periods of the clocked CMFB",
            "unit": "mV", "max": CM_ERROR_MAX_MV, "bench": "cmfb",
            "crosscheck": "cmbal: the same measure after 12 periods started from balance with "
                          "the inputs where the cmfb bench's inputs end (a second transient that "
                          "reaches the same periodic state from another start; it shares the "
                          "simulator and the measure, so it does not check them)",
            "crosscheck_tol": {"ratio": [0.85, 1.15]},
            "crosscheck_tol_why": "both runs end in one periodic state: over the 45 corners on "
                                  "both netlists (make at 6b372a0) the figure was 0.993 to 1.001 "
                                  "times the cross-check; no route by a DC computation was found "
                                  "(the equilibrium v(cmfb) - v(vbref) predicts only the phase-2 "
                                  "level): the switches' charge injection is most of the figure",
            "derivation": (f"The block's budget: the swing margin of {SWING_MARGIN_V:g} V peak "
                           f"differential over R1's {VOUT_PK_DIFF:g} V is {SWING_MARGIN_V / 2 * 1e3:g} mV "
                           f"on each output; a common-mode error moves both outputs the same way "
                           f"and may take {CM_SHARE_OF_SWING_MARGIN:.0%} of it: "
                           f"{CM_ERROR_MAX_MV:g} mV. "
                           f"CMFB capacitors: a clock edge of {VDD:g} V coupled through C_cc onto "
                           f"the CMFB node moves the output common mode by C_cc VDD/(2 C2). The "
                           f"layout keeps C_cc (net, per clock edge) within "
                           f"{CLOCK_COUPLING_MAX_FF:g} fF (clock tracks shielded by a supply track); "
                           f"giving that {CM_SHARE_CLOCK * 100:.0f} % of the budget: 2 C2 >= "
                           f"{CLOCK_COUPLING_MAX_FF:g} fF * {VDD:g} V / "
                           f"{CM_SHARE_CLOCK * CM_ERROR_MAX_MV:g} mV, C2 >= {cc['c2_min_ff']:.1f} fF: "
                           f"square side {cc['side_um']:g} um ({cc['c2_ff']:.1f} fF at "
                           f"{CMIM_FF_PER_UM2:g} fF/um2, {cc['cm_clock_mv']:.1f} mV at the coupling "
                           f"limit); C1 = C2. kT/C of 2 C2: {cc['ktc_uv']:.0f} uV rms. The rest of "
                           f"the budget is for the switches' own charge injection and the CMFB's "
                           f"static error.")},
        "cmfb_settle_us": {
            "description": f"time until the output common mode, sampled at the end of each phase "
                           f"1, stays within {CMFB_SETTLE_TOL_MV:g} mV of its final value, from a "
                           f"{CMFB_STEP_MV:g} mV initial error",
            "unit": "us", "max": CMFB_SETTLE_MAX_US, "bench": "cmfb",
            "crosscheck": "computed from the capacitors: each phase 2 leaves C2/(C1+C2) of the "
                          "error; settled at the sample of period ceil(ln(e0/tol)/ln((C1+C2)/C2))",
            "crosscheck_tol": {"abs": round(1.5 * 1e6 / FCLK_HZ, 4)},
            "crosscheck_tol_why": "the figure is read once per clock period: 1.5 periods; a factor "
                                  "of 2 in the ratio C2/(C1+C2) moves the prediction by about 3 "
                                  "periods",
            "derivation": (f"The biquad's tone settles with its envelope time constant Q/(pi f0) = "
                           f"{dv['b3']['q'] / (math.pi * FCLK_HZ * dv['b3']['f_ratio']) * 1e6:.0f} us; the CMFB must "
                           f"recover from a start-up error well inside it: {CMFB_SETTLE_MAX_US:g} us.")},
        "supply_current_ua": {
            "description": "current from the 1.2 V supply, the bench's ibias source included",
            "unit": "uA", "max": SUPPLY_MAX_UA, "bench": "supply (operating point)",
            "crosscheck": "supply: average over 8 clocked periods",
            "crosscheck_tol": {"ratio": [0.98, 1.02]},
            "crosscheck_tol_why": "the switches draw no static current: the clocked average "
                                  "equals the operating point's within a few hundredths of a "
                                  "percent; 2 % holds the switching charge",
            "derivation": (f"The block's share of R5 ({R5_SUPPLY_MAX_UA:g} uA for everything laid "
                           f"out): {OTA_SHARE_OF_R5:.0%} for each of the biquad's two OTAs, "
                           f"{SUPPLY_MAX_UA:g} uA, leaving "
                           f"{R5_SUPPLY_MAX_UA - 2 * SUPPLY_MAX_UA:g} uA for B1 and the switch "
                           f"drivers. Design: ibias "
                           f"{IBIAS_UA:g} uA, tail {2 * I_IN_UA:g} uA, fold sources "
                           f"2 x {I_IN_UA + I_BR_UA:g} uA, bias and replica branches.")},
    }
    figs.update(iref_figures(figs))
    return {
        "block": "ota", "spec_id": "B2",
        "generated_by": "python3 blocks/ota/sizing.py (do not edit by hand)",
        "conditions": {
            "vdd_v": VDD, "temp_c": TEMP_C, "corners": "all 45 of cornerMOSlv x cornerCAP x "
            "cornerRES (form full); CI: the three of form short",
            "vcm_v": VCM, "input_common_mode_v": VCM, "ibias_ua": IBIAS_UA,
            "fclk_mhz": FCLK_HZ / 1e6, "t_phase_ns": round(tph, 2),
            "worst_integrator": dv["worst_name"],
            "load_ac_ff_per_output": round(ctx["cl_ac_ff"], 1),
            "step_caps_ff": {"c_in": ctx["cin_ff"], "c_f": ctx["cf_ff"],
                             "c_p_external": ctx["cp_ext_ff"], "c_l": ctx["cl_step_ff"]},
            "feedback_factor": round(w["beta"], 4),
            "phases": "clocked benches: phi1 high at t = 0; static benches: ac, tones and dc hold "
                      "phi1 high, ac_phi2 and tones_phi2 hold phi2 high",
        },
        "derivation": {
            "capacitors": caps, "worst_integrator": worst_txt, "settling": settle,
            "currents": (f"gm >= {first['gm_min_us']:.0f} uS (the UGF limit's; the biquad "
                         f"needs {dv['gm_min_us']:.0f} uS): NMOS input pair at I_in = {I_IN_UA:g} uA "
                         f"each; at its density {ops['input']['id_per_w_ua_um']:.2f} uA/um "
                         f"(W/L {CORE['input'][0]:g}/{CORE['input'][1]:g}) the measured table gives "
                         f"gm/Id = {ops['input']['gm_id']:.1f}, so gm = "
                         f"{ops['input']['gm_id'] * I_IN_UA:.0f} uS, a margin for the slow corners "
                         f"and for C_in,OTA; output "
                         f"branches I_br = {I_BR_UA:g} uA each (below I_in: the NMOS side's "
                         f"output resistance, set by the kit's low NMOS Early voltage, doubles; "
                         f"slewing up is then limited to I_br per output, enough for "
                         f"slew_v_per_us)."),
            "operating_points": (
                "design current, density and gm/Id read from the measured tables "
                "(blocks/ota/device_char.json, made by blocks/ota/characterize.py: one device, "
                "W = 5 um, |Vds| = 0.3 V, mos_tt, 27 C, gm by differentiating Id(Vgs) in 5 mV "
                "steps): " + "; ".join(
                    f"{k} {o['kind']} {o['w_um']:g}/{o['l_um']:g} um at {o['i_ua']:g} uA, "
                    f"{o['id_per_w_ua_um']:.2f} uA/um, gm/Id "
                    + (f"{o['gm_id']:.1f}" if o['gm_id'] is not None else "outside the table")
                    for k, o in ops.items())),
            "topology": " ".join(__doc__[__doc__.index("Topology ("):].split()),
        },
        "benches": BENCHES,
        "figures": figs,
    }


# B1's output current into the OTA's ibias pin over the 45 corners at 1.2 V (blocks/iref, make at
# 30acb01: 9.00 to 11.31 uA): the spread the ac_iref figures' tolerances hold
IREF_SPREAD_UA = (9.0, 11.3)


def iref_figures(figs):
    """The figures of the ac_iref bench (the OTA biased from B1): each with the limit of the OTA's
    figure for the same quantity, copied from it (so the two cannot drift apart)."""
    lo, hi = IREF_SPREAD_UA
    b1 = (f"pin ibias fed by B1's output iout1 (blocks/iref, the netlist of the same source; its "
          f"iout2 into a diode-connected sg13_lv_nmos of the OTA's ibias diode size) in place of "
          f"the ideal {IBIAS_UA:g} uA source")
    derive_txt = (f"the OTA's own limit for the same quantity (the {{}} entry): the budget holds "
                  f"with the bias the biquad gives it, B1's {lo:g} to {hi:g} uA over the corners, "
                  f"not only with the bench's ideal {IBIAS_UA:g} uA")
    over45 = ("over the 45 corners on both netlists (ac_iref against ac, `make flow BLOCK=ota "
              "FORM=full` at 30acb01 with the OTA's sizing of this commit) B1's bias")
    spec = {
        "dc_gain_db": dict(
            description="open-loop differential DC gain at balance, phase 1 held high, " + b1,
            bench="ac_iref (|A| at 1 Hz)",
            crosscheck="ac (phase 1, the ideal source): the same gain",
            crosscheck_tol={"abs": 1.0},
            crosscheck_tol_why=(f"{over45} moved the gain by -0.14 to +0.13 dB; 1 dB holds that "
                                f"and a factor of 2 (6.02 dB) is far out")),
        "ugf_mhz": dict(
            description="unity-gain frequency with the worst integrator's load, phase 1 held "
                        "high, " + b1,
            bench="ac_iref",
            crosscheck="ac (phase 1, the ideal source): the same UGF",
            crosscheck_tol={"ratio": [0.8, 1.25]},
            crosscheck_tol_why=(f"{over45} gave 0.932 to 1.085 times the UGF at {IBIAS_UA:g} uA "
                                f"(gm about as I^0.7); 0.8 to 1.25 holds that and rejects a "
                                f"factor of 2 either way")),
        "phase_margin_deg": dict(
            description="phase margin at the UGF (unity feedback), phase 1 held high, " + b1,
            bench="ac_iref",
            crosscheck="ac (phase 1, the ideal source): the same phase margin",
            crosscheck_tol={"abs": 3.0},
            crosscheck_tol_why=(f"{over45} moved it by -0.59 to +0.50 deg; 3 deg holds that and "
                                f"rejects a factor of 2 (about 32 deg)")),
        "pm_beta_deg": dict(
            description="phase margin of the worst integrator's loop gain beta*A, phase 1 held "
                        "high, " + b1,
            bench="ac_iref (phase at |A| = 1/beta)",
            crosscheck="ac (phase 1, the ideal source): the same phase margin",
            crosscheck_tol={"abs": 3.0},
            crosscheck_tol_why=(f"{over45} moved it by -0.30 to +0.25 deg; 3 deg holds that and "
                                f"rejects a factor of 2 (about 39 deg)")),
        "swing_vpk_diff": dict(
            description=f"linear swing (output level at which the incremental open-loop gain is "
                        f"{SWING_DROP_DB:g} dB below its value at balance), phase 1 held high, " + b1,
            bench="ac_iref (gain at output levels)",
            crosscheck="ac (phase 1, the ideal source): the same swing",
            crosscheck_tol={"abs": 0.05},
            crosscheck_tol_why=(f"{over45} moved it by -0.025 to +0.015 V (a larger current "
                                f"takes more headroom); 50 mV holds that, a tenth of the figure")),
        "supply_current_ua": dict(
            description="current the OTA takes from the 1.2 V supply at the operating point "
                        "(phase 1 high): its vdd pin plus its ibias current from B1 (as the "
                        "ideal benches count their source); B1's own current left out; " + b1,
            bench="ac_iref (0 V ammeters on the OTA's vdd pin and on iout1)",
            crosscheck="supply (the ideal source): its operating point's supply current",
            crosscheck_tol={"ratio": [0.8, 1.25]},
            crosscheck_tol_why=(f"the OTA's branches mirror its ibias current, so the current "
                                f"follows B1's ({lo / IBIAS_UA:.2f} to {hi / IBIAS_UA:.2f} times "
                                f"the ideal {IBIAS_UA:g} uA); {over45.replace('ac_iref against ac', 'ac_iref against supply')} "
                                f"gave 0.910 to 1.116 times the ideal bench's current; 0.8 to 1.25 "
                                f"holds that and rejects a factor of 2 either way")),
    }
    out = {}
    for base, e in spec.items():
        ref = figs[base]
        lim = {k: ref[k] for k in ("min", "max") if k in ref}
        if "need" in ref:
            lim["need"] = dict(ref["need"])      # a copy: no YAML alias in datasheet.yaml
        out[f"{base}_iref"] = {"description": e["description"], "unit": ref["unit"], **lim,
                               "bench": e["bench"], "crosscheck": e["crosscheck"],
                               "crosscheck_tol": e["crosscheck_tol"],
                               "crosscheck_tol_why": e["crosscheck_tol_why"],
                               "derivation": derive_txt.format(base)}
    return out


def write_datasheet(path=None):
    import yaml
    path = Path(path) if path else Path(__file__).resolve().parent / "datasheet.yaml"
    text = ("# B2 OTA budget and its derivation. Generated by `python3 blocks/ota/sizing.py`; "
            "do not edit.\n" + yaml.safe_dump(datasheet(), sort_keys=False, width=100))
    path.write_text(text)
    return path


if __name__ == "__main__":
    print(f"wrote {write_datasheet()}")
