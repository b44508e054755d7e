"""B3 sizing by calculation: the stepped-input Fleischer-Laker low-pass biquad at fclk = 1.6 MHz.

Run `python3 blocks/biquad/sizing.py` to (re)write blocks/biquad/datasheet.yaml. `devices()` is the
one device list from which the netlists are made (two B2 OTAs as instances of block `ota`).

Architecture (Practical Design of Analog Sinewave Generators, sections 3.3.2 A and B): the
Fleischer-Laker biquad of blocks/biquad/filter_design.py, fully differential, its input capacitor CJ
split into four branches C_jk = CJ sin(k pi/8) (eq. (3.12)); one branch per clock, chosen by B4's
selects, its sign by B4's `sign`. Each branch's bottom plate goes from one reference to the other
(refp -> refn or refn -> refp by the sign), so a side sees +-Vref and the differential charge per
step is 2 C_jk Vref; Vref = v(refp) - v(refn).
Phases from the master clock, at transistor level: phi1 (clk high) samples, phi2 (clk low)
transfers; phi1d and phi2d are the same phases delayed (bottom-plate sampling: the switch on the
virtual-ground side opens first, so its charge does not depend on the signal). The output V2 is
held during phi1 and sampled at the end of phi1. B4 is clocked by phase 1 (pin seqclk): it steps
when phase 1 rises, which the non-overlap logic lets happen only after phase 2's delayed edge has
fallen, so a branch cannot change between its sample (phase 1) and its transfer (phase 2).
"""
import functools
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
for _p in (str(HERE.parent.parent), str(HERE)):
    if _p not in sys.path:
        sys.path.insert(0, _p)
from oxstep import specfile  # noqa: E402
import filter_design as fd  # noqa: E402

SPEC = specfile.design_values()
FCLK_HZ = SPEC["fclk_hz"]
VDD = SPEC["vdd_v"]
TEMP_C = SPEC["temp_c"]
VOUT_PK_DIFF = SPEC["r1_amplitude_v"]      # R1: the tone's peak differential amplitude
R2_TOL = SPEC["r2_tolerance"]
R5_SUPPLY_MAX_UA = SPEC["r5_supply_max_ua"]
VCM = VDD / 2
STEPS = 16
F_RATIO = 1.0 / STEPS                        # f0 = fclk/16 (specification section 2)

# ---------------------------------------------------------------------------------------------
# 1. Filter: the thesis's design targets (section 3.3.2 A): f0 = fclk/16, Q = 5, 6 dB at f0
Q_POLE = 5.0
GAIN_F0_DB = 6.0
THESIS_TABLE_3_10 = {"CA": 5.194, "CB": 12.749, "CC": 1.0, "CD": 2.574, "CF": 1.014, "CJ": 2.0}
SWAP_FACTOR = 2.0                            # bottom plate refp <-> refn: 2 C Vref per step


def ratios():
    """(unscaled ratios as the thesis's criteria give them, ratios after dynamic-range scaling, k)."""
    base = fd.fl_lowpass_ratios(F_RATIO, Q_POLE, GAIN_F0_DB)
    scaled, k = fd.dynamic_range_scale(base, F_RATIO)
    return base, scaled, k


# ---------------------------------------------------------------------------------------------
# 2. Unit capacitor: kT/C and cap_cmim matching
KT = 1.380649e-23 * (273.15 + TEMP_C)
CMIM_FF_PER_UM2 = 1.5                        # kit notes: cap_cmim 1.50 fF/um2 typical
CMIM_FF_PER_UM_EDGE = 0.04                   # kit notes: plus 40 aF/um of perimeter
CMIM_MISMATCH_PCT_UM = 1.0                   # kit's model: sigma = 1 %/sqrt(area in um2) per device
NOISE_BIN_MAX_DBC = -80.0                    # block budget: kT/C noise per FFT bin (16 periods)
MATCH_THD_MAX_DB = -70.0                     # block budget: array mismatch, 99.9 % of draws
MATCH_DRAWS = 400
MATCH_SEED = 7
UNIT_SIDE_STEP_UM = 0.05
FFT_PERIODS = 16                             # R1: at least 16 output periods


def cmim_ff(w_um, l_um):
    return CMIM_FF_PER_UM2 * w_um * l_um + CMIM_FF_PER_UM_EDGE * 2 * (w_um + l_um)


def noise_gains(caps):
    """Sum of h(n)^2 of V2's response to a unit charge (in units of the unit capacitor times 1 V)
    into integrator 1 and into integrator 2 (the difference equations of filter_design)."""
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    out = []
    for where in (1, 2):
        v1 = v2 = 0.0
        acc = 0.0
        for n in range(4000):
            q1 = 1.0 if (where == 1 and n == 0) else 0.0
            q2 = 1.0 if (where == 2 and n == 0) else 0.0
            v1 = v1 + (A / D) * v2 + q1 / D
            v2 = (B * v2 - C * v1 + q2) / (B + F)
            acc += v2 * v2
        out.append(acc)
    return out


def output_noise_v(caps, cu_ff):
    """rms differential kT/C noise of V2 (sampled, whole Nyquist band): each switched capacitor C
    leaves a charge of variance 2 kT C per clock (two switch openings) at its integrator's input;
    the array counted at its average branch (CJ * mean of sin(k pi/8) over the 16 steps); the two
    sides add."""
    g1, g2 = noise_gains(caps)
    mean_branch = sum(math.sin(k * math.pi / 8) for k, _ in fd.step_levels()) / STEPS
    c1 = caps["CJ"] * mean_branch + caps["CA"]
    c2 = caps["CC"] + caps["CF"]
    var_side = 2 * KT * (c1 * g1 + c2 * g2) / (cu_ff * 1e-15)
    return math.sqrt(2 * var_side)


def noise_bin_dbc(caps, cu_ff, vref):
    """kT/C noise in one bin of a 16-period, one-sample-per-clock FFT against the fundamental."""
    n = FFT_PERIODS * STEPS
    a1 = fd.ideal_k0(caps, SWAP_FACTOR) * vref
    vn = output_noise_v(caps, cu_ff)
    # white over n/2 bins; a bin's rms against the fundamental's rms a1/sqrt(2)
    return 20 * math.log10(vn / math.sqrt(n / 2) / (a1 / math.sqrt(2)))


def thd_of(y):
    import numpy as np
    seg = y[-FFT_PERIODS * STEPS:]
    x = np.abs(np.fft.rfft(seg))
    x[-1] /= 2
    return 10 * math.log10(sum(x[FFT_PERIODS * h] ** 2 for h in range(2, 9)) / x[FFT_PERIODS] ** 2)


def clocks_to_settle(caps, resolution):
    r = fd.pole_radius(caps)
    return math.ceil(math.log(resolution) / math.log(r))


def mismatch_thd_db(caps, unit_area_um2, vref):
    """99.9th percentile of THD over MATCH_DRAWS draws (fixed seed) of the four branch weights,
    each branch drawn with the kit model's sigma for its area (units in parallel average)."""
    import numpy as np
    rng = np.random.default_rng(MATCH_SEED)
    w = fd.branch_weights(caps["CJ"])
    clocks = clocks_to_settle(caps, 1e-6) + FFT_PERIODS * STEPS
    vals = []
    for _ in range(MATCH_DRAWS):
        ww = {0: 0.0}
        for k, c in w.items():
            area = c * unit_area_um2
            sigma = CMIM_MISMATCH_PCT_UM / 100 / math.sqrt(area)
            ww[k] = c * (1 + sigma * rng.standard_normal())
        vals.append(thd_of(fd.simulate(caps, ww, vref, clocks, SWAP_FACTOR)))
    return float(np.percentile(vals, 99.9))


def unit_capacitor():
    """The smallest square unit (side on UNIT_SIDE_STEP_UM) that meets the noise budget; the
    mismatch THD is then computed for it (and must meet its budget)."""
    _, caps, _ = ratios()
    vref = vref_for(caps)
    side = 4.0
    while noise_bin_dbc(caps, cmim_ff(side, side), vref) > NOISE_BIN_MAX_DBC:
        side = round(side + UNIT_SIDE_STEP_UM, 3)
    cu = cmim_ff(side, side)
    return {"side_um": side, "cu_ff": cu, "noise_bin_dbc": noise_bin_dbc(caps, cu, vref),
            "noise_rms_uv": output_noise_v(caps, cu) * 1e6}


def vref_for(caps):
    """Vref for R1's level by design: 0.4 V / k0."""
    return VOUT_PK_DIFF / fd.ideal_k0(caps, SWAP_FACTOR)


# ---------------------------------------------------------------------------------------------
# 3. Capacitors from one unit cell. Every capacitor is a whole number of identical square cells
# (one cell drawn for the whole array, specification L2). The step weights set the scale: CJ4 is
# N4 cells and CJk round(N4 sin(k pi/8)); N4 is the smallest count whose weight rounding alone
# leaves THD at or below WEIGHT_ROUNDING_MAX_DBC (difference equations, ideal OTA). The filter's
# counts (CA, CB, CC, CD, CF) are the whole numbers within 2 of the scaled ratios that put the pole
# pair nearest the design's (angle and radius), then nearest the ratios. These counts are the
# design: k0, the pole and the bench's start come from them.
GRID_UM = 0.005
WEIGHT_ROUNDING_MAX_DBC = -70.0     # block budget: THD of the rounded step weights alone
N4_RANGE = range(4, 41)
FILTER_COUNT_REACH = 2
FILTER_CAPS = ("CA", "CB", "CC", "CD", "CF")


def _grid(x):
    return round(round(x / GRID_UM) * GRID_UM, 3)


def _weight_counts(n4):
    return {k: round(n4 * math.sin(k * math.pi / 8)) for k in range(1, 5)}


def _filter_counts(n4):
    """Whole-cell filter capacitors for the scale m = n4 / 2 cells per reference unit."""
    import itertools
    _, caps, _ = ratios()
    m = n4 / 2
    want = {k: caps[k] * m for k in FILTER_CAPS}
    ra, aa = fd.pole_radius(caps), fd.pole_angle(caps)
    best = None
    ranges = [range(max(1, math.floor(want[k]) - FILTER_COUNT_REACH),
                    math.ceil(want[k]) + FILTER_COUNT_REACH + 1) for k in FILTER_CAPS]
    for combo in itertools.product(*ranges):
        c = dict(zip(FILTER_CAPS, combo))
        c["CJ"] = n4
        try:
            a = fd.pole_angle(c)
        except ValueError:
            continue
        err = abs(a - aa) / aa + abs(fd.pole_radius(c) - ra) / (1 - ra)
        dev = sum(abs(c[k] - want[k]) / want[k] for k in FILTER_CAPS)
        key = (round(err, 9), round(dev, 9), combo)
        if best is None or key < best[0]:
            best = (key, {k: c[k] for k in FILTER_CAPS})
    return best[1]


def weight_rounding_thd_db(n4):
    """THD (dB) of the tone with the step weights rounded at scale n4 and the filter's counts."""
    c = _filter_counts(n4)
    w = _weight_counts(n4)
    m = n4 / 2
    caps = {k: v / m for k, v in c.items()}
    caps["CJ"] = n4 / m
    ww = {k: v / m for k, v in w.items()}
    clocks = clocks_to_settle(caps, 1e-9) + FFT_PERIODS * STEPS
    return thd_of(fd.simulate(caps, ww, 0.1, clocks, SWAP_FACTOR))


@functools.lru_cache(maxsize=1)
def unit_counts():
    """{name: cells} for one side: CA, CB, CC, CD, CF and CJ1 .. CJ4 (the design)."""
    for n4 in N4_RANGE:
        if weight_rounding_thd_db(n4) <= WEIGHT_ROUNDING_MAX_DBC:
            out = dict(_filter_counts(n4))
            out.update({f"CJ{k}": v for k, v in _weight_counts(n4).items()})
            return out
    raise SizingError(f"no CJ4 count in {N4_RANGE} keeps the weight rounding at "
                      f"{WEIGHT_ROUNDING_MAX_DBC} dB")


def cells_per_unit():
    """m: cells per reference unit (the ratio 1 of ratios(); CJ4 = 2 units)."""
    return unit_counts()["CJ4"] / 2


def design_ratios():
    """(ratios {CA, CB, CC, CD, CF, CJ} in reference units, weights {1..4}) from the counts."""
    n, m = unit_counts(), cells_per_unit()
    r = {k: n[k] / m for k in FILTER_CAPS}
    r["CJ"] = n["CJ4"] / m
    return r, {k: n[f"CJ{k}"] / m for k in range(1, 5)}


@functools.lru_cache(maxsize=1)
def array_unit():
    """The drawn unit cell: the square (side on the grid) nearest one reference unit / m, made
    larger by grid steps until the kT/C budget holds for the drawn counts."""
    cu = unit_capacitor()["cu_ff"]
    target = cu / cells_per_unit()
    a, b = CMIM_FF_PER_UM2, 4 * CMIM_FF_PER_UM_EDGE
    side = _grid((-b + math.sqrt(b * b + 4 * a * target)) / (2 * a))
    r, _ = design_ratios()
    # noise_bin_dbc's fundamental is ideal_k0(r) vref: R1's level (0.4 V) at vref_for(r)
    vref = vref_for(r)
    m = cells_per_unit()
    while noise_bin_dbc(r, cmim_ff(side, side) * m, vref) > NOISE_BIN_MAX_DBC:
        side = _grid(side + GRID_UM)
    c = cmim_ff(side, side)
    return {"side_um": side, "c_ff": c, "target_ff": target,
            "noise_bin_dbc": noise_bin_dbc(r, c * m, vref),
            "mismatch_thd_db": mismatch_thd_db(r, side * side * m, vref)}


def capacitors():
    """{name: {count, cells: [side] * count, c_ff (kit model, typical), area_um2, realised}} for one
    side; realised = count / m (reference units), the drawn ratio."""
    u = array_unit()
    side, c1, m = u["side_um"], u["c_ff"], cells_per_unit()
    out = {}
    for name, n in unit_counts().items():
        out[name] = {"count": n, "cells": [side] * n, "c_ff": n * c1, "area_um2": n * side * side,
                     "realised": n / m}
    return out


def realised_ratios():
    """The ratios as drawn (reference units), CJ = the k = 4 branch."""
    caps = capacitors()
    out = {k: caps[k]["realised"] for k in FILTER_CAPS}
    out["CJ"] = caps["CJ4"]["realised"]
    return out, {k: caps[f"CJ{k}"]["realised"] for k in range(1, 5)}


def _k0_of(r, w):
    import numpy as np
    lv = fd.step_levels()
    seq = np.array([sg * (w[k] if k else 0.0) for k, sg in lv]) / r["CJ"]
    fund = abs(np.fft.fft(seq)[1]) * 2 / STEPS          # amplitude of the sequence's fundamental
    return float(SWAP_FACTOR * fund * abs(fd.t_out(r, F_RATIO)))


def k0():
    """R2's Vref scaling: the fundamental's peak amplitude (V differential) per volt of Vref from
    the design's counts (unit_counts): the fundamental of the step sequence (rounded weights) times
    2 |V2/u(f0)|. The drawn cells (capacitors(), where a planted fault may sit) never enter it: a
    drawn ratio off its design value moves the amplitude, not the target."""
    return _k0_of(*design_ratios())


def drawn_k0():
    """The same gain from the drawn cells (capacitors()). Reported beside k0, never a target."""
    return _k0_of(*realised_ratios())


def cap_array():
    """The array's table for oxstep.caparray and the layout rule: one group per capacitor and side
    (top plate on the integrator or switch side, bottom plate on the driven side), the p and n
    groups mirrored, dummies with both plates on vss."""
    groups = []
    for s in ("p", "n"):
        for name, n in capacitors().items():
            top, bot = _cap_nets(name, s)
            groups.append({"name": f"{name}{s.upper()}", "count": n["count"], "top": top,
                           "bot": bot})
    return {"unit_side_um": array_unit()["side_um"], "groups": groups,
            "mirror": [(f"{k}P", f"{k}N") for k in capacitors()], "dummy_net": ARRAY_DUMMY_NET}


ARRAY_DUMMY_NET = "vss"


def array_plan():
    """oxstep.caparray's placement of cap_array() (rows, columns, each place's group or dummy)."""
    from oxstep import caparray
    t = cap_array()
    return caparray.plan(t["groups"], t["mirror"], t["dummy_net"], unit_side_um=t["unit_side_um"])


def array_dummies():
    """Number of dummy cells in the array's plan (ring and fillers)."""
    return int(array_plan()["n_dummy"])


def _cap_nets(name, s):
    """(top, bottom) nets of capacitor `name` on side s."""
    if name == "CD":
        return f"g1{s}", f"v1{s}"
    if name == "CB":
        return f"g2{s}", f"out{s}"
    if name in ("CA", "CC", "CF"):
        return f"{name.lower()}t{s}", f"{name.lower()}l{s}"
    k = name[2:]
    return f"j{k}t{s}", f"j{k}l{s}"


# R2: four Vref settings from a quarter of R1's level up to R1's level (specification 4.1), fixed
# voltages computed once from the ideal k0; the last is R1's (0.4 V peak differential by design)
VREF_FRACTIONS = (0.25, 0.5, 0.75, 1.0)


def vref_settings_v():
    kk = k0()
    return tuple(VOUT_PK_DIFF * f / kk for f in VREF_FRACTIONS)


# ---------------------------------------------------------------------------------------------
# 4. Switches, phases and drivers (sizes; the budget in derivation())
SW_N = (0.5, 0.13)           # transmission gate NMOS W/L (um)
SW_P = (1.0, 0.13)           # transmission gate PMOS
LOGIC_N = (0.5, 0.13)
LOGIC_P = (1.0, 0.13)
DRIVER_N = (1.5, 0.13)       # phase buffers' last stage
DRIVER_P = (3.0, 0.13)
DELAY_N = (0.3, 1.0)         # delay inverters (phase to delayed phase, non-overlap feedback)
DELAY_P = (0.6, 1.0)
MIN_FINGER_W_UM = 0.15


def mos(name, kind, wl, d, g, s, group):
    w, l = wl
    return {"name": name, "kind": kind, "w_um": _grid(w), "l_um": _grid(l), "ng": 1,
            "nets": {"d": d, "g": g, "s": s, "b": "vss" if kind == "nmos" else "vdd"},
            "group": group}


def inv(name, a, y, n=LOGIC_N, p=LOGIC_P, group="logic"):
    return [mos(f"{name}N", "nmos", n, y, a, "vss", group),
            mos(f"{name}P", "pmos", p, y, a, "vdd", group)]


def nand2(name, a, b, y, group="logic"):
    n2 = (LOGIC_N[0] * 2, LOGIC_N[1])
    return [mos(f"{name}NA", "nmos", n2, y, a, f"{name.lower()}_x", group),
            mos(f"{name}NB", "nmos", n2, f"{name.lower()}_x", b, "vss", group),
            mos(f"{name}PA", "pmos", LOGIC_P, y, a, "vdd", group),
            mos(f"{name}PB", "pmos", LOGIC_P, y, b, "vdd", group)]


def nor2(name, a, b, y, group="clockgen"):
    p2 = (LOGIC_P[0] * 2, LOGIC_P[1])
    return [mos(f"{name}NA", "nmos", LOGIC_N, y, a, "vss", group),
            mos(f"{name}NB", "nmos", LOGIC_N, y, b, "vss", group),
            mos(f"{name}PA", "pmos", p2, f"{name.lower()}_x", a, "vdd", group),
            mos(f"{name}PB", "pmos", p2, y, b, f"{name.lower()}_x", group)]


def aoi22(name, a, b, c, d, y, group="logic"):
    """y = not(a b + c d)."""
    n2 = (LOGIC_N[0] * 2, LOGIC_N[1])
    p2 = (LOGIC_P[0] * 2, LOGIC_P[1])
    x, m = f"{name.lower()}_x", f"{name.lower()}_m"
    return [mos(f"{name}NA", "nmos", n2, y, a, x, group),
            mos(f"{name}NB", "nmos", n2, x, b, "vss", group),
            mos(f"{name}NC", "nmos", n2, y, c, f"{x}2", group),
            mos(f"{name}ND", "nmos", n2, f"{x}2", d, "vss", group),
            mos(f"{name}PA", "pmos", p2, m, a, "vdd", group),
            mos(f"{name}PB", "pmos", p2, m, b, "vdd", group),
            mos(f"{name}PC", "pmos", p2, y, c, m, group),
            mos(f"{name}PD", "pmos", p2, y, d, m, group)]


def tgate(name, a, b, g, gb, group="switch"):
    return [mos(f"{name}N", "nmos", SW_N, a, g, b, group),
            mos(f"{name}P", "pmos", SW_P, a, gb, b, group)]


def cap_cells(name, cells, top, bot, side_um, group):
    out = []
    for i, l in enumerate(cells):
        out.append({"name": f"{name}_{i}", "kind": "cmim", "w_um": _grid(side_um), "l_um": _grid(l),
                    "ng": 1, "nets": {"top": top, "bot": bot}, "group": group})
    return out


OTA_PINS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "phi2b", "vdd",
            "vss", "cmfb"]


def devices():
    """B3's devices: the clock generator, the select gating, the switches, the
    capacitors (per side p/n) and the two OTAs (instances of block ota)."""
    d = []
    # --- phases from clk: cross-coupled NORs, each phase delayed to its d-phase, the other NOR
    # fed from the d-phase through a delay (phi2 rises only after phi1d has fallen, and back)
    d += inv("CKI", "clk", "ckb", group="clockgen")
    d += nor2("NOR1", "ckb", "fb2", "p1")
    d += nor2("NOR2", "clk", "fb1", "p2")
    for ph in ("1", "2"):
        p = f"p{ph}"
        # phase buffers: first stage gives the complement, second the phase
        d += inv(f"B{ph}A", p, f"phi{ph}b", n=DRIVER_N, p=DRIVER_P, group="clockgen")
        d += inv(f"B{ph}B", f"phi{ph}b", f"phi{ph}", n=DRIVER_N, p=DRIVER_P, group="clockgen")
        # delayed phase
        d += inv(f"D{ph}A", p, f"{p}da", n=DELAY_N, p=DELAY_P, group="clockgen")
        d += inv(f"D{ph}B", f"{p}da", f"{p}d", n=DELAY_N, p=DELAY_P, group="clockgen")
        d += inv(f"B{ph}C", f"{p}d", f"phi{ph}db", n=DRIVER_N, p=DRIVER_P, group="clockgen")
        d += inv(f"B{ph}D", f"phi{ph}db", f"phi{ph}d", n=DRIVER_N, p=DRIVER_P, group="clockgen")
        # non-overlap feedback from the delayed phase
        d += inv(f"F{ph}A", f"phi{ph}d", f"fb{ph}a", n=DELAY_N, p=DELAY_P, group="clockgen")
        d += inv(f"F{ph}B", f"fb{ph}a", f"fb{ph}", n=DELAY_N, p=DELAY_P, group="clockgen")
    # --- B4's clock: phase 1 buffered out (the sequencer steps when phase 1 rises, after phase
    # 2's delayed edge has fallen, so a branch never changes between its sample and its transfer)
    d += inv("SCA", "phi1", "seqclkb", group="clockgen")
    d += inv("SCB", "seqclkb", "seqclk", n=DRIVER_N, p=DRIVER_P, group="clockgen")
    # --- complements of the selects and the sign
    for k in range(1, 5):
        d += inv(f"IS{k}", f"sel{k}", f"s{k}b")
    d += inv("ISG", "sign", "sgb")
    # x = sign ? phi1d : phi2d (refp side's sample phase), y = the other
    d += aoi22("AX", "sign", "phi1d", "sgb", "phi2d", "xb")
    d += inv("IX", "xb", "x")
    d += aoi22("AY", "sign", "phi2d", "sgb", "phi1d", "yb")
    d += inv("IY", "yb", "y")
    for k in range(1, 5):
        d += nand2(f"GA{k}", f"sel{k}", "x", f"a{k}b") + inv(f"IA{k}", f"a{k}b", f"a{k}")
        d += nand2(f"GB{k}", f"sel{k}", "y", f"b{k}b") + inv(f"IB{k}", f"b{k}b", f"b{k}")
        d += nand2(f"GT{k}", f"sel{k}", "phi2", f"t{k}b") + inv(f"IT{k}", f"t{k}b", f"t{k}")
    # --- capacitors and switches, per side
    caps = capacitors()
    side = array_unit()["side_um"]
    for s in ("p", "n"):
        S = s.upper()
        g1, v1, g2, v2 = f"g1{s}", f"v1{s}", f"g2{s}", f"out{s}"
        d += cap_cells(f"CD{S}", caps["CD"]["cells"], g1, v1, side, "cap_cd")
        d += cap_cells(f"CB{S}", caps["CB"]["cells"], g2, v2, side, "cap_cb")
        for name, left_phase1, left_phase2, top_node, grp in (
                ("CA", v2, "vcm", g1, "cap_ca"),     # samples V2 in phi1, into integrator 1 in phi2
                ("CC", "vcm", v1, g2, "cap_cc"),     # reset in phi1, V1 into integrator 2 in phi2
                ("CF", "vcm", v2, g2, "cap_cf")):    # reset in phi1, beside CB in phi2
            lft, top = f"{name.lower()}l{s}", f"{name.lower()}t{s}"
            d += cap_cells(f"{name}{S}", caps[name]["cells"], top, lft, side, grp)
            d += tgate(f"S{name}L1{S}", lft, left_phase1, "phi1d", "phi1db")
            d += tgate(f"S{name}L2{S}", lft, left_phase2, "phi2d", "phi2db")
            d += tgate(f"S{name}T1{S}", top, "vcm", "phi1", "phi1b")
            d += tgate(f"S{name}T2{S}", top, top_node, "phi2", "phi2b")
        for k in range(1, 5):
            lft, top = f"j{k}l{s}", f"j{k}t{s}"
            d += cap_cells(f"CJ{k}{S}", caps[f"CJ{k}"]["cells"], top, lft, side, f"cap_cj{k}")
            ga, gb = (f"a{k}", f"a{k}b") if s == "p" else (f"b{k}", f"b{k}b")
            ha, hb = (f"b{k}", f"b{k}b") if s == "p" else (f"a{k}", f"a{k}b")
            d += tgate(f"SJ{k}R{S}", lft, "refp", ga, gb)
            d += tgate(f"SJ{k}Q{S}", lft, "refn", ha, hb)
            d += tgate(f"SJ{k}V{S}", lft, "vcm", f"s{k}b", f"sel{k}")
            d += tgate(f"SJ{k}T1{S}", top, "vcm", "phi1", "phi1b")
            d += tgate(f"SJ{k}T2{S}", top, g1, f"t{k}", f"t{k}b")
    # --- the array's dummy cells (the ring and the fillers of oxstep.caparray's plan), both
    # plates on ARRAY_DUMMY_NET
    d += cap_cells("CDUM", [side] * array_dummies(), ARRAY_DUMMY_NET, ARRAY_DUMMY_NET, side,
                   "cap_dummy")
    # --- the two OTAs: outp follows inp, so side p's virtual ground is inn
    for i, (gp, gn, op, on) in ((1, ("g1n", "g1p", "v1p", "v1n")), (2, ("g2n", "g2p", "outp", "outn"))):
        nets = dict(zip(OTA_PINS, [gp, gn, op, on, "vcm", f"ibias{i}", "phi1", "phi1b", "phi2",
                                   "phi2b", "vdd", "vss", f"cmfb{i}"]))
        d.append({"name": f"OTA{i}", "kind": "block", "block": "ota", "pins": list(OTA_PINS),
                  "nets": nets, "group": "ota"})
    check_devices(d)
    return d


class SizingError(ValueError):
    pass


def op_bias():
    """Pin bias of the extraction step's operating-point check (oxstep.pex): phase 1 held (clk
    high), every select and the sign low, the references at R1's setting, each OTA's design bias
    current into its pin, the outputs and seqclk open."""
    vref = vref_settings_v()[-1]
    out = {"clk": ("v", VDD), "sign": ("v", 0.0), "vcm": ("v", VCM),
           "refp": ("v", VCM + vref / 2), "refn": ("v", VCM - vref / 2),
           "ibias1": ("i", IBIAS_UA * 1e-6), "ibias2": ("i", IBIAS_UA * 1e-6),
           "seqclk": ("open",), "outp": ("open",), "outn": ("open",)}
    out.update({f"sel{k}": ("v", 0.0) for k in range(1, 5)})
    return out


def op_options():
    """The integrators' virtual grounds (and each CMFB node) hold capacitors and gates only: no DC
    path in phase 1. 1e12 ohm from every node to ground lets the operating point be solved (the
    kit notes' remedy for nodes tied only to capacitors)."""
    return [".option rshunt=1e12"]


def check_devices(devs):
    """The device list against the kit's grid and minimum sizes (oxstep.netlist.check_devices)."""
    from oxstep import netlist
    return netlist.check_devices(devs, SizingError, grid_um=GRID_UM)


# ---------------------------------------------------------------------------------------------
# 5. Benches
IBIAS_UA = 10.0              # each OTA's bias (B1's design output current)
REF_SERIES_OHM = 10.0        # bench: vcm, refp and refn each through 10 ohm (see benches/_common.j2)
IBIAS_DECOUPLE_PF = 1.0      # bench: decoupling on each bias pin (an ideal source alone left the
                             # OTA's bias node without a capacitive anchor: ngspice's timestep
                             # collapsed at clock edges at one corner in three)
CLK_EDGE_NS = 2.0
T_HOLD_US = 2.0              # phase 1 held from t = 0 (the operating point) before the first phase 2
SETTLE_MARGIN_CLOCKS = 16    # the residual is measured over one output period before the window
SAMPLE_BEFORE_NS = 10.0      # each sample 10 ns before phase 1 ends (the output is held in phase 1)
FIT_START_CLOCKS = 24        # the cross-check's fit starts 24 samples after the start, where the
                             # OTAs' and CMFB's own settling from the listed start is over (the
                             # tone's decaying pole pair is fitted beside the periodic part). It was
                             # 8: with the whole-cell design (harmonics at -100 to -110 dBc above the
                             # floor) the short form at mos_ss then read H2 and H4 0.83 and 0.90 dB
                             # from the fit (tolerance 0.828 dB): the early samples carry transients
                             # other than the pole pair. From 24 the largest difference over the CI
                             # corners was 0.38 dB (this commit's runs, recomputed from the samples)
CMFB_IC_V = 0.3              # listed initial condition of each OTA's CMFB node (its value in a
                             # 40 us run at the three CI corners: 0.300 to 0.302 V)
# step cap 10 ns: the short form's steady-state THD (the fit's) at caps 20, 15 and 10 ns read
# -93.4, -95.0 and -96.1 dB at mos_tt and -86.5, -92.1 and -91.4 dB at mos_ss (at 20 ns an H5 of
# -89.6 dBc at mos_ss that 15 and 10 ns put at -103 dBc: the integration's own error); 10 ns cost
# 6 % more than 20 ns (the clock edges, not the cap, set the step count)
TRAN_MAX_STEP_NS = 10.0
POWERUP_RAMP_US = 5.0
POWERUP_CLOCKS = 160         # from zero the tone's per-period change falls as r^n: 0.2 V * 0.46 *
                             # 0.9624^160 = 0.2 mV at the outputs
DRIFT_LIMIT_MV = 1.0
# the power-up bench at the typical corner (a project choice: the specification names no power-up
# bench), in the full form only (`make`): CI's two cores cannot hold it with the THD benches and
# the planted F1 within the hour
BENCH_CORNERS = {"powerup": "typical, full form"}
# a run whose timestep collapsed at a clock edge ("Timestep too small": the same deck collapses at
# the same edge every time, byte for byte; another step cap moves the edges' time steps and the
# collapse goes or moves: at 20 ns two of the three CI corners' full-form runs collapsed, at 196 and
# 215 clocks, and ran through at 15 ns) is run again from the start at these step caps, in this
# order, each within the 10 ns cap's accuracy class (oxstep.bench.run_one; the result names each
# attempt; tests/test_biquad_retry.py holds a retry's figures against the 10 ns run's)
BENCH_RETRIES = {b: ({"tmax_ns": 8.0}, {"tmax_ns": 12.0}) for b in ("thd", "powerup")}
NONOVERLAP_LEVEL = 0.2       # phases compared where they cross 20 % of VDD
CLOCKS_GAP_FIRST = 5         # the clocks bench times the gaps of clocks 5 to 20 (counted from 0 at the
                             # first clk fall): one output period, every step of the sequence


# B3's internal nets that the layout labels (blocks/biquad/layout.py) so that the extracted
# netlist keeps their names: the nets the benches set (.ic) or probe
LABELLED_NETS = ("g1p", "g1n", "g2p", "g2n", "v1p", "v1n", "cmfb1", "cmfb2",
                 "phi1", "phi1d", "phi2", "phi2d")


def powerup_nodes(source="schematic"):
    """The nodes the power-up figure follows, as ngspice names them in the benches (instance xbq;
    B3's pins are the bench's nets): B3's analog nodes and every node of its two OTAs (the
    supplies, bench-driven pins and B3's logic and phase nets left out). On the extracted netlist
    (flat, only labelled nets named) the pins and LABELLED_NETS among them."""
    if source == "extracted":
        return [n for n in powerup_nodes() if "." not in n
                or n.split(".", 1)[1] in LABELLED_NETS]
    import importlib.util
    driven = {"vdd", "vss", "vcm", "refp", "refn", "clk", "ibias1", "ibias2", "sel1", "sel2",
              "sel3", "sel4", "sign"}
    pins = ["outp", "outn", "refp", "refn", "vcm", "clk", "seqclk", "sel1", "sel2", "sel3",
            "sel4", "sign", "ibias1", "ibias2", "vdd", "vss"]
    nets, gates = set(), set()
    otas = []
    for dv in devices():
        if dv["kind"] == "block":
            otas.append(dv)
        else:
            gates.add(dv["nets"].get("g"))
        nets.update(dv["nets"].values())
    # B3's own logic and phase nets (those that drive a gate of B3's) swing rail to rail each
    # clock and are left out: the analog nodes (capacitor plates, virtual grounds, outputs) and
    # every node of the OTAs remain
    out = [n if n in pins else f"xbq.{n}" for n in sorted(nets)
           if n not in driven and n not in gates]
    spec = importlib.util.spec_from_file_location("oxstep_biquad_ota_sizing",
                                                  HERE.parent / "ota" / "sizing.py")
    ota = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ota)
    ota_nets = sorted({n for dv in ota.devices() for n in dv["nets"].values()} - set(OTA_PINS))
    for inst in otas:
        out += [f"xbq.x{inst['name'].lower()}.{n}" for n in ota_nets]
    return out


# The listed initial conditions: the periodic steady state of the switched-capacitor equations
# with each OTA's finite gain and the parasitic capacitance at its virtual ground (charge
# conservation at the virtual ground, whose voltage is -V/A). The ideal equations (A infinite) put
# V2 1.08 % above and 0.53 deg ahead of the steady state that the schematic reached at the three
# CI corners (make test at 8261896): a residual transient of 1.1e-2 of the tone that took 77 clocks
# to fall to 1e-3. With the OTA's gain the equations come within 0.9e-3 to 1.1e-3 of it.
IC_OTA_GAIN_DB = 62.8        # the OTA's open-loop DC gain: 62.69 to 62.89 dB at the CI corners and
                             # 62.39 to 63.20 dB over all 45 (blocks/ota/datasheet.md, schematic)
IC_VG_PARASITIC_FF = 50.0    # at each virtual ground: the OTA budget's estimate (30 fF of switches
                             # and wiring, 20 fF of OTA input; blocks/ota/datasheet.yaml)
IC_RESIDUAL = 2e-3           # bound on the listed start's distance from the steady state, against
                             # A1: 0.9e-3 to 1.1e-3 measured at the CI corners; 0.4 dB of gain
                             # spread over the 45 corners adds at most 0.6e-3


def steady_state_ic(gain_db=IC_OTA_GAIN_DB, vg_parasitic_ff=IC_VG_PARASITIC_FF):
    """Differential V1 and V2 after the transfer of step 15 (the bench's first phase 2 transfers
    step 0) in the periodic steady state of the drawn-ratio equations with finite OTA gain A and a
    parasitic Cp at each virtual ground (gain_db None: the ideal equations). Phase 2 of
    integrator 1 (CD; CA and the branch onto its virtual ground):
        V1 (CD (1 + 1/A) + (Cp + CA + Cj)/A) = V1' (CD (1 + 1/A) + Cp/A) + CA V2' + q
    and of integrator 2 (CB; CF and CC onto its virtual ground):
        V2 ((CB + CF)(1 + 1/A) + (Cp + CC)/A) = V2' (CB (1 + 1/A) + Cp/A) - CC V1."""
    r, w = realised_ratios()
    ww = {0: 0.0, **w}
    vref = vref_settings_v()[-1]
    A, B, C, D, F = (r[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    g = 0.0 if gain_db is None else 10 ** (-gain_db / 20)
    cp = vg_parasitic_ff / unit_capacitor()["cu_ff"]
    lv = fd.step_levels()
    v1 = v2 = 0.0
    for n in range(STEPS * 200):
        k, sg = lv[n % STEPS]
        q = SWAP_FACTOR * sg * ww[k] * vref
        v1 = ((D * (1 + g) + cp * g) * v1 + A * v2 + q) / (D * (1 + g) + (cp + A + ww[k]) * g)
        v2 = ((B * (1 + g) + cp * g) * v2 - C * v1) / ((B + F) * (1 + g) + (cp + C) * g)
    return v1, v2          # n = 3199: step 15 just transferred


# The two forms of the tone bench. full (`make`, the datasheet, the specification's R1 over at
# least 16 output periods): 16 periods opened once the residual transient is below 1e-4 of the
# tone. short (CI's three corners): 4 periods (64 samples, a multiple of 8k for k = 1 .. 8) once it
# is below 3e-4 (1e-3 left H3, at -87 dBc with the whole-cell weights, 0.9 to 1.2 dB above the
# full form's at the CI corners: still settling at 34 clocks, within 0.3 dB from about 50). The
# short form is judged against the full form on committed samples (tests/test_biquad_forms.py): amplitude within 0.2 %, each harmonic above -90 dBc within 10 %,
# THD within 1 dB or both below -80 dB.
FORMS = {"full": {"periods": FFT_PERIODS, "settle_resolution": 1e-4},
         "short": {"periods": 4, "settle_resolution": 3e-4}}


def ic_settle_clocks(form="full"):
    """Clocks before the window: the listed start's residual (IC_RESIDUAL) decays as r^n below
    the form's settle resolution, plus one output period over which the residual is measured."""
    caps, _ = design_ratios()
    return clocks_to_settle(caps, FORMS[form]["settle_resolution"] / IC_RESIDUAL) \
        + SETTLE_MARGIN_CLOCKS


def bench_context(form="full"):
    if form not in FORMS:
        raise ValueError(f"form {form!r}: one of {sorted(FORMS)}")
    per_ns = 1e9 / FCLK_HZ
    vref = vref_settings_v()[-1]
    v1, v2 = steady_state_ic()
    periods = FORMS[form]["periods"]
    n_settle = ic_settle_clocks(form)
    n_window = periods * STEPS
    n_clocks = n_settle + n_window + 1
    t_stop_us = T_HOLD_US + n_clocks * per_ns * 1e-3
    # power-up: phase 1 held until a whole number of clocks plus 0.1 us after the ramp, so that the
    # bench's print grid (one point per clock) falls 0.1 us before each phase 2
    pu_hold = math.ceil((POWERUP_RAMP_US + 1.0) / (per_ns * 1e-3)) * per_ns * 1e-3 + 0.1
    return {
        "form": form, "vdd": VDD, "vcm": VCM, "temp": TEMP_C, "vref": vref, "k0": k0(),
        "refp": VCM + vref / 2, "refn": VCM - vref / 2,
        "ibias_ua": IBIAS_UA, "ibias_decouple_pf": IBIAS_DECOUPLE_PF,
        "ref_series_ohm": REF_SERIES_OHM,
        "period_ns": per_ns, "edge_ns": CLK_EDGE_NS, "t_hold_us": T_HOLD_US,
        "clk_low_ns": per_ns / 2 - CLK_EDGE_NS, "rst_release_us": T_HOLD_US + per_ns / 4 * 1e-3,
        "ic": {"v1p": VCM + v1 / 2, "v1n": VCM - v1 / 2, "outp": VCM + v2 / 2, "outn": VCM - v2 / 2,
               "g": VCM, "cmfb": CMFB_IC_V},
        "n_settle": n_settle, "n_window": n_window, "n_clocks": n_clocks,
        "t_stop_us": t_stop_us, "tmax_ns": TRAN_MAX_STEP_NS,
        "sample_before_ns": SAMPLE_BEFORE_NS, "steps": STEPS, "periods": periods,
        "clocks_bench_clocks": CLOCKS_GAP_FIRST + STEPS + 1, "clocks_gap_first": CLOCKS_GAP_FIRST,
        "settle_resolution": FORMS[form]["settle_resolution"], "nonoverlap_level": NONOVERLAP_LEVEL,
        "fit_start": FIT_START_CLOCKS, "pole_radius": fd.pole_radius(design_ratios()[0]),
        "pole_angle": fd.pole_angle(design_ratios()[0]),
        "powerup_ramp_us": POWERUP_RAMP_US, "powerup_clocks": POWERUP_CLOCKS,
        "powerup_hold_us": pu_hold, "powerup_rst_us": pu_hold + per_ns / 4 * 1e-3,
        "powerup_t_stop_us": pu_hold + POWERUP_CLOCKS * per_ns * 1e-3 - 0.1,
        "powerup_nodes": powerup_nodes(),
        "powerup_nodes_extracted": powerup_nodes("extracted"),
        "drift_limit_mv": DRIFT_LIMIT_MV,
    }


COX_FF_PER_UM2 = 15.7          # estimate: eps_ox / t_ox for a 2.2 nm oxide


def dynamic_supply_ua():
    """The switch drivers' and logic's share of the supply current, estimated: every gate of B3's
    own MOS (the OTAs' bias excluded) charged to VDD once per clock, C = W L Cox."""
    c_ff = sum(d["w_um"] * d["l_um"] * COX_FF_PER_UM2 for d in devices()
               if d["kind"] in ("nmos", "pmos"))
    return c_ff * 1e-15 * VDD * FCLK_HZ * 1e6


# ---------------------------------------------------------------------------------------------
# 6. The budget and its derivation (datasheet.yaml)
NONOVERLAP_MIN_NS = 0.5    # block budget (derivation in datasheet())
B1_SUPPLY_MAX_UA = 40.0      # blocks/iref/datasheet.yaml supply_current_ua max (B1's share of R5)
# distortion budget: shares of R1's harmonic amplitude (added as powers)
DISTORTION_SHARES = {"capacitor mismatch (array weights)": 0.10, "charge injection": 0.20,
                     "clock feedthrough": 0.10, "switch on-resistance": 0.10,
                     "OTA settling and slewing": 0.30, "OTA nonlinearity": 0.40}


def _spec_limit(sid):
    from oxstep import specfile
    return specfile.load_copy()["ids"][sid]["limit"]


def ota_gain_limit_db():
    """The OTA's DC gain limit (dc_gain_db min of blocks/ota/datasheet.yaml)."""
    import yaml
    ds = yaml.safe_load((HERE.parent / "ota" / "datasheet.yaml").read_text())
    return float(ds["figures"]["dc_gain_db"]["min"])


def distortion_budget():
    """Each mechanism's share of R1 and the design's estimate of it (dBc of the fundamental)."""
    r1 = _spec_limit("R1")["value"]
    total = 10 ** (r1 / 20)
    shares = {k: 20 * math.log10(total * math.sqrt(s)) for k, s in DISTORTION_SHARES.items()}
    caps, _ = design_ratios()
    u = unit_capacitor()
    au = array_unit()
    vref = VOUT_PK_DIFF / k0()
    # charge injection: the top-plate switch opens first, at the virtual ground; only the virtual
    # ground's excursion (output / OTA gain) makes its channel charge depend on the signal
    a0 = 10 ** (ota_gain_limit_db() / 20)      # the OTA's gain limit (blocks/ota/datasheet.yaml)
    q_ch_per_v = (SW_N[0] * SW_N[1] + SW_P[0] * SW_P[1]) * COX_FF_PER_UM2 * 1e-15
    q_sig = SWAP_FACTOR * caps["CJ"] * u["cu_ff"] * 1e-15 * vref
    inj = q_ch_per_v * (VOUT_PK_DIFF / 2 / a0) / q_sig
    # on-resistance: the largest switched capacitor through both devices of a gate at mid-supply,
    # the kit notes' 18.4 uA at 1u/0.13u, Vgs = Vds = 0.6 V (triode conductance ~ 2 I / Vov)
    g_per_um = 2 * 18.4e-6 / 0.15
    r_on = 1 / (g_per_um * (SW_N[0] + SW_P[0] / 2))
    c_big = max(caps[k] for k in ("CA", "CC", "CF")) * u["cu_ff"] * 1e-15
    t_phase = 0.5 / FCLK_HZ * 0.9
    ron_err = math.exp(-t_phase / (r_on * c_big))
    est = {"capacitor mismatch (array weights)": au["mismatch_thd_db"],
           "charge injection": 20 * math.log10(max(inj, 1e-12)),
           "clock feedthrough": None,
           "switch on-resistance": 20 * math.log10(max(ron_err, 1e-12)),
           "OTA settling and slewing": None, "OTA nonlinearity": None}
    return {"r1_db": r1, "shares_dbc": shares, "estimates_dbc": est, "r_on_ohm": r_on,
            "tau_on_ns": r_on * c_big * 1e9, "t_phase_ns": t_phase * 1e9}


def datasheet():
    """B3's budget with its derivation (deterministic: no simulation)."""
    base, caps, k = ratios()
    u = unit_capacitor()
    au = array_unit()
    dr, _ = design_ratios()
    cc = capacitors()
    kk = k0()
    vref = vref_settings_v()[-1]
    r1 = _spec_limit("R1")
    s1, s2 = _spec_limit("S1"), _spec_limit("S2")
    r5 = _spec_limit("R5")["value"]
    db = distortion_budget()
    tab = THESIS_TABLE_3_10
    lp_dc = 20 * math.log10(abs(fd.t_out(tab, 0.0)))
    f = [i / 4096 for i in range(1, 2048)]
    mags = [abs(x) for x in fd.t_out(tab, f)]
    i_pk = max(range(len(mags)), key=lambda i: mags[i])
    lsq_tol_db = round(20 * math.log10(1.1), 3)
    XC = ("the window's tone predicted by another route: DC, harmonics 1 to 8 and the filter's "
          "decaying pole pair fitted by least squares (no FFT; oxstep.tone.fit_with_pole_pair) on "
          f"the samples from the {FIT_START_CLOCKS}th to the window's end (not whole periods, the "
          "residual transient included), the fitted model continued over the window")
    figs = {
        "thd_db": {
            "spec_id": "R1", "description": "THD over harmonics 2 to 8 of the coherent FFT of the "
            "differential output sampled once per clock at the end of phase 1, over the form's "
            "window (full: 16 output periods, the specification's R1; short: 4), Vref = 0.4 V / "
            "k0", "unit": "dB", "max": r1["value"], "bench": "thd",
            "derivation": f"R1: {r1['text']}",
            "crosscheck": f"THD of {XC}",
            "crosscheck_tol": {"abs": lsq_tol_db},
            "crosscheck_tol_why": "10 % on the harmonics' amplitude; the fit also gives the steady "
                                  "state (notes thd_steady_db) and the resolution floor"},
        "amplitude_v": {
            "spec_id": "R2", "description": "peak amplitude of the fundamental (differential), "
            "measured as for R1, at Vref = 0.4 V / k0 (R2 at the last of its four settings)",
            "unit": "V", "min": VOUT_PK_DIFF * (1 - R2_TOL), "max": VOUT_PK_DIFF * (1 + R2_TOL),
            "bench": "thd",
            "derivation": f"R2: within {R2_TOL:.0%} of k0 Vref = {VOUT_PK_DIFF:g} V (k0 = "
                          f"{kk:.6f} from the design's ideal ratios and step weights, never from "
                          f"the drawn cells, never fitted)",
            "crosscheck": f"the fundamental of {XC}",
            "crosscheck_tol": {"ratio": [0.999, 1.001]},
            "crosscheck_tol_why": "two readings of one sampled tone"},
        "sfdr_db": {
            "spec_id": "S2", "report": True, "description": "the fundamental over the largest "
            "other component below fclk/2 (DC and the Nyquist bin excluded)", "unit": "dB",
            "bench": "thd", "derivation": "reported; S2 judges it (printed, gating nothing)",
            "crosscheck": f"the same reading of {XC}",
            "crosscheck_tol": {"abs": lsq_tol_db},
            "crosscheck_tol_why": "10 % on the largest spur; a spur below the resolution floor "
                                  "(notes floor_dbc) counts as the floor in both routes"},
        "image15_dbc": {
            "report": True, "description": "the hold's image at 15 f0 on the continuous output "
            "(ideal hold: -23.52 dBc)", "unit": "dB", "bench": "thd",
            "derivation": "reported beside THD, not counted in it (specification section 4.1)",
            "crosscheck": "direct correlation of the output with exp(-j 2 pi 15 f0 t) on the "
                          "simulator's own time points (trapezoidal), against the fundamental's",
            "crosscheck_tol": {"abs": 0.5},
            "crosscheck_tol_why": "resampling at 64 points per clock against the raw time points"},
        "image17_dbc": {
            "report": True, "description": "the hold's image at 17 f0 on the continuous output "
            "(ideal hold: -24.61 dBc)", "unit": "dB", "bench": "thd",
            "derivation": "reported beside THD, not counted in it (specification section 4.1)",
            "crosscheck": "as image15_dbc at 17 f0", "crosscheck_tol": {"abs": 0.5},
            "crosscheck_tol_why": "as image15_dbc"},
        "supply_current_ua": {
            "spec_id": "R5", "description": "average current from the 1.2 V supply over the "
            "window's output periods while generating the R1 tone (both OTAs with their "
            "bench bias, drivers and switches)", "unit": "uA",
            "max": r5 - B1_SUPPLY_MAX_UA, "bench": "thd",
            "derivation": f"R5 ({r5:g} uA for B1 and B3) less B1's own limit "
                          f"({B1_SUPPLY_MAX_UA:g} uA)",
            "crosscheck": "clocks bench: the static current with phase 1 held (another run), plus "
                          "the drivers' estimate (sizing.dynamic_supply_ua: every gate charged "
                          "once per clock)",
            "crosscheck_tol": {"ratio": [0.95, 1.05]},
            "crosscheck_tol_why": "the OTAs' bias dominates; the dynamic part is an estimate of "
                                  "about 1 uA"},
        "nonoverlap_ns": {
            "description": "smallest gap from phi1d falling to phi2 rising and from phi2d falling "
            f"to phi1 rising, each at {NONOVERLAP_LEVEL:.0%} of VDD, over one output period of "
            f"clocks (every step of the sequence, both signs) from clock {CLOCKS_GAP_FIRST}",
            "unit": "ns", "min": NONOVERLAP_MIN_NS, "bench": "clocks",
            "derivation": "block budget: the two phases' switches never conduct together (a "
                          "gap measured at 20 % of VDD, below both devices' thresholds)",
            "crosscheck": "thd bench (another run: trapezoidal at the tone's step cap): over the "
                          "window's clocks the median gap of each pair, the smaller of the two",
            "crosscheck_tol": {"abs": 0.3},
            "crosscheck_tol_why": "two integrations of the same edges; the figure's gear run at "
                                  "a 2 ns cap resolves each edge, the tone's run steps over some "
                                  "(a single gap there read 0.65 ns where its median was 0.94 ns), "
                                  "so its median, not its smallest gap, stands for it"},
    }
    figs["powerup_drift_mv"] = {
        "corners": "typical", "forms": ["full"],
        "description": "power-up from the all-zero state (supply ramp 0 to 1.2 V in "
                       f"{POWERUP_RAMP_US:g} us, then {POWERUP_CLOCKS} clocks): the largest change "
                       "of any analog node of B3 (capacitor plates, virtual grounds, outputs) and of "
                       "any node of its OTAs over the last output period, at the same instant of "
                       "phase 1",
        "unit": "mV", "max": DRIFT_LIMIT_MV, "bench": "powerup",
        "derivation": "block budget: every analog node periodic at its operating point to 1 mV "
                      "(run at the typical corner of the full form only, a project choice: the "
                      "specification names no power-up bench; CI's short form leaves it out)",
        "crosscheck": "the same nodes read by ngspice's meas at the two instants (route 1) against "
                      "Python on ngspice's linearised grid (route 2)",
        "crosscheck_tol": {"abs": 0.05},
        "crosscheck_tol_why": "two interpolations of one run"}
    for h in range(2, 9):
        figs[f"h{h}_dbc"] = {
            "report": True, "description": f"harmonic {h} against the fundamental (coherent FFT; "
                                           "the resolution floor where it is below it)",
            "unit": "dB", "bench": "thd", "derivation": "reported (THD's terms)",
            "crosscheck": f"the harmonic of {XC}",
            "crosscheck_tol": {"abs": lsq_tol_db},
            "crosscheck_tol_why": "10 % on the amplitude; a harmonic below the resolution floor "
                                  "(notes floor_dbc) is printed as the floor in both routes"}
    ds = {
        "block": "biquad", "spec_id": "B3",
        "generated_by": "python3 blocks/biquad/sizing.py (do not edit by hand)",
        "conditions": {"vdd_v": VDD, "temp_c": TEMP_C, "fclk_hz": FCLK_HZ, "f0_hz": FCLK_HZ / STEPS,
                       "vref_v": vref, "k0": kk,
                       "vref_settings_v": [round(v, 9) for v in vref_settings_v()],
                       "ibias_ua": IBIAS_UA,
                       "corners": "all 45 (form full); CI: the three of form short",
                       "forms": {f: {"window_periods": v["periods"],
                                     "settle_clocks": ic_settle_clocks(f),
                                     "settle_resolution": v["settle_resolution"]}
                                 for f, v in FORMS.items()},
                       "netlist": "schematic only (no layout yet)"},
        "design": {
            "targets": {"f0_over_fclk": F_RATIO, "q": Q_POLE, "gain_at_f0_db": GAIN_F0_DB},
            "ratios_thesis_criteria": {k: round(v, 4) for k, v in base.items()},
            "table_3_10": tab,
            "table_3_10_deviation_pct": {k: round((base[k] / tab[k] - 1) * 100, 3) for k in tab},
            "dynamic_range_scale_k": round(k, 4),
            "ratios_scaled": {kk_: round(v, 4) for kk_, v in caps.items()},
            "unit_cap": {"side_um": u["side_um"], "cu_ff": round(u["cu_ff"], 3),
                         "noise_bin_dbc": round(u["noise_bin_dbc"], 3),
                         "noise_rms_uv": round(u["noise_rms_uv"], 1)},
            "array_unit": {"side_um": au["side_um"], "c_ff": round(au["c_ff"], 4),
                           "cells_per_reference_unit": cells_per_unit(),
                           "noise_bin_dbc": round(au["noise_bin_dbc"], 3),
                           "mismatch_thd_db": round(au["mismatch_thd_db"], 2),
                           "weight_rounding_thd_db": round(weight_rounding_thd_db(
                               unit_counts()["CJ4"]), 2)},
            "capacitors": {n: {"cells": c["count"], "ratio_scaled": round(
                                   caps[n if n in caps else "CJ"] * (1 if n in caps else math.sin(
                                       int(n[2:]) * math.pi / 8)), 5),
                               "realised": round(c["realised"], 5), "c_ff": round(c["c_ff"], 2)}
                           for n, c in cc.items()},
            "array": {"dummy_net": ARRAY_DUMMY_NET, "dummies": array_dummies(),
                      "rows": array_plan()["R"], "cols": array_plan()["C"]},
            "k0": kk, "drawn_k0": drawn_k0(), "vref_v": vref,
            "pole_radius": fd.pole_radius(dr), "pole_angle": fd.pole_angle(dr),
            "pole_radius_scaled_ratios": fd.pole_radius(caps),
            "pole_angle_scaled_ratios": fd.pole_angle(caps),
        },
        "derivation": {
            "output_node": (
                "The generator's output is V2, the output of OTA2, the integrator with CB and the "
                "damping CF; the input array feeds OTA1 (CD), whose output V1 reaches OTA2 through "
                "CC, and CA returns V2 to OTA1. V2/u = -CJ CC / Den(z) with Den(z) = CD(CB+CF) - "
                "(2 CD CB + CD CF - CA CC) z^-1 + CD CB z^-2, the denominator of the thesis's "
                "eq. (3.10). For Table 3.10 its DC gain is CJ/CA = "
                f"{lp_dc:.2f} dB (the thesis's Tables 3.15 and 3.16: -8 dB) and its peak "
                f"{20 * math.log10(mags[i_pk]):.2f} dB at {f[i_pk] * 16:.3f} fclk/16. Reading "
                "note: eq. (3.10) as printed (numerator CD CJ z^-1 (1 - z^-1)) has no DC gain: it "
                "is the band-pass response of the CB/CF integrator when CJ feeds that integrator."),
            "ratios": (
                "Poles: the bilinear transform (pre-warped to f0 = fclk/16) of an s-domain pair "
                f"with Q = {Q_POLE:g}; CB/(CB+CF) and CA CC/(CD(CB+CF)) follow. Gain: |V2/u| = "
                f"{GAIN_F0_DB:g} dB at f0 with CC = 1 and CJ = 2 fixes CD(CB+CF); the split "
                "CD = CC/|1 - exp(-j w0)| is the one choice the thesis does not state. Known "
                "answer: the thesis's own targets give Table 3.10 within 1 % "
                f"({', '.join(f'{k} {(base[k] / tab[k] - 1) * 100:+.2f} %' for k in tab)}). "
                f"Dynamic range: V1 swings {k:.3f} times V2 at f0; CD and CC are scaled by that "
                "factor so that both OTAs swing alike (V2 unchanged)."),
            "unit_cap": (
                f"kT/C: every switched capacitor leaves 2 kT C of charge noise per clock at its "
                f"integrator's input; through the filter's noise gains the output noise is "
                f"{u['noise_rms_uv']:.0f} uV rms (both sides), {u['noise_bin_dbc']:.1f} dBc in one "
                f"bin of the 16-period FFT, against the budget {NOISE_BIN_MAX_DBC:g} dBc (the A2 "
                f"threshold): the reference unit (ratio 1) is {u['cu_ff']:.1f} fF typical "
                f"(a {u['side_um']:g} um square; kit model 1.5 fF/um2 + 0.04 fF/um). "
                "One cell for the whole array (specification L2): CJ4 is N4 cells and CJk "
                f"round(N4 sin(k pi/8)); N4 = {unit_counts()['CJ4']} is the smallest count whose "
                "weight rounding alone leaves THD at or below "
                f"{WEIGHT_ROUNDING_MAX_DBC:g} dB (difference equations, ideal OTA: "
                f"{weight_rounding_thd_db(unit_counts()['CJ4']):.1f} dB); the filter's counts are "
                f"the whole numbers within {FILTER_COUNT_REACH} of the scaled ratios times "
                f"m = {cells_per_unit():g} cells per unit that put the pole pair nearest the "
                f"design's (radius {fd.pole_radius(dr):.5f} against {fd.pole_radius(caps):.5f}, "
                f"angle {fd.pole_angle(dr):.5f} against {fd.pole_angle(caps):.5f} rad per "
                "clock). Counts per side: "
                + ", ".join(f"{n} {c['count']}" for n, c in cc.items())
                + f". The cell: {au['side_um']:g} um square, {au['c_ff']:.2f} fF typical "
                f"(kT/C with the drawn counts: {au['noise_bin_dbc']:.2f} dBc per bin). Matching: "
                f"with the kit's mismatch model (1 %/sqrt(area) per device) the 99.9th percentile "
                f"of THD over {MATCH_DRAWS} draws of the branch weights (seed {MATCH_SEED}) is "
                f"{au['mismatch_thd_db']:.1f} dB, against {MATCH_THD_MAX_DB:g} dB. The array "
                f"(oxstep.caparray): {array_dummies()} dummy cells (the ring and fillers), both "
                f"plates on {ARRAY_DUMMY_NET}."),
            "k0": (f"k0 = 2 |V2/u(f0)| times the fundamental of the step sequence, both from the "
                   f"design's counts = {kk:.6f} (2: each branch's bottom plate goes from one "
                   f"reference to the other). The drawn cells give {drawn_k0():.6f} "
                   f"({(drawn_k0() / kk - 1) * 100:+.4f} %): "
                   f"reported, never the target, so that a drawn ratio off its design value "
                   f"moves the amplitude against R2. Vref settings (R2: a quarter of R1's level "
                   f"up to R1's), fixed voltages computed once from k0: "
                   + ", ".join(f"{v * 1e3:.4f}" for v in vref_settings_v())
                   + " mV; R1's Vref = 0.4 V / k0 is the last."),
            "switch_scheme": (
                "Bottom-plate sampling with delayed phases: the switch on the virtual-ground side "
                "(phi1, phi2) opens before the one on the driven side (phi1d, phi2d), so the "
                "charge that stays is the top-plate switch's, taken at vcm or the virtual ground "
                "and the same each clock. Transmission gates everywhere (every node sits near "
                "mid-supply, where either device alone is weak). Distortion budget (shares of R1's "
                f"harmonic amplitude, as powers; R1 {db['r1_db']:g} dB): " + "; ".join(
                    f"{k} {db['shares_dbc'][k]:.1f} dBc" + (
                        f" (estimate {db['estimates_dbc'][k]:.1f} dBc)"
                        if db["estimates_dbc"][k] is not None else "")
                    for k in DISTORTION_SHARES) + ". Charge injection: only the virtual ground's "
                f"excursion (output over the OTA's {ota_gain_limit_db():g} dB) makes it "
                "signal-dependent. Clock "
                "feedthrough: the gate overlap's charge is the same each clock and the same on "
                "both sides (an offset, no harmonic). On-resistance: "
                f"{db['r_on_ohm'] / 1e3:.1f} kOhm with the largest switched capacitor gives "
                f"tau = {db['tau_on_ns']:.2f} ns against a {db['t_phase_ns']:.0f} ns phase. "
                "Settling, slewing and the OTAs' nonlinearity are left to the OTA's budget "
                "(blocks/ota/datasheet.yaml) and measured by the THD bench."),
            "phases": (
                "Phases from the master clock: cross-coupled NOR gates, each phase delayed "
                "through two long-channel inverters to its d-phase, and the other NOR fed from the "
                "d-phase through two more, so phi2 rises only after phi1d has fallen (and back). "
                "B4 is clocked by phase 1 (pin seqclk), so a select never changes between a "
                "branch's sample and its transfer."),
            "bench": (
                f"thd: a start from listed initial conditions (the periodic steady state after "
                f"step 15 of the drawn-ratio equations with each OTA's finite gain, "
                f"{IC_OTA_GAIN_DB:g} dB, and {IC_VG_PARASITIC_FF:g} fF at each virtual ground; "
                f"virtual grounds at vcm, each CMFB node at {CMFB_IC_V} V), phase 1 held "
                f"{T_HOLD_US:g} us. The start is within {IC_RESIDUAL:g} of the tone of the steady "
                f"state; at the pole radius {fd.pole_radius(dr):.5f} per clock the window opens "
                + " and ".join(
                    f"after {ic_settle_clocks(f)} clocks in the {f} form (below "
                    f"{v['settle_resolution']:g}, plus one period to measure it; window "
                    f"{v['periods']} periods)" for f, v in FORMS.items())
                + ". The run fails unless the measured period-to-period residual over the window "
                "is below the form's resolution. Each OTA's bias: an ideal 10 uA source with 1 pF "
                "on the pin."),
        },
        "figures": figs,
        "stretch": {"S1": {"figure": "thd_db", "max": s1["value"]},
                    "S2": {"figure": "sfdr_db", "min": s2["value"]}},
    }
    return ds


def write_datasheet(path=None):
    import yaml
    path = Path(path) if path else HERE / "datasheet.yaml"
    text = ("# B3 biquad budget and its derivation. Generated by `python3 blocks/biquad/sizing.py`; "
            "do not edit.\n" + yaml.safe_dump(_plain(datasheet()), sort_keys=False, width=100))
    path.write_text(text)
    return path


def _plain(x):
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if hasattr(x, "item"):
        return x.item()
    return x


if __name__ == "__main__":
    print(f"wrote {write_datasheet()}")
