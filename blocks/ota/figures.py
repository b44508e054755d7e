"""B2's figures and their cross-checks from the runs of its benches (blocks/ota/benches/*.cir.j2);
called by the flow's sim and pexsim steps (oxstep.bench). Limits and the description of each route:
blocks/ota/datasheet.yaml."""
import math
from pathlib import Path

from oxstep import measure


def cmfb_settle_predicted_us(devices, c):
    """CMFB settling computed from the capacitors alone: each phase 2 shares the sense capacitor
    C2's error with the refresh capacitor C1, leaving r = C2 / (C1 + C2) of it; the output common
    mode is within tol after n = ceil(ln(e0 / tol) / ln(1 / r)) periods, read at the sample of
    period n (end of its phase 1)."""
    area = {}
    for d in devices:
        if d["kind"] == "cmim" and d["group"] in ("cmfb_c1", "cmfb_c2"):
            area.setdefault(d["group"], set()).add(round(d["w_um"] * d["l_um"], 6))
    if set(area) != {"cmfb_c1", "cmfb_c2"} or any(len(v) != 1 for v in area.values()):
        raise measure.MeasureError(f"CMFB capacitors not found as one C1 and one C2 size: {area}")
    c1, c2 = area["cmfb_c1"].pop(), area["cmfb_c2"].pop()
    r = c2 / (c1 + c2)
    n = math.ceil(math.log(c["cmfb_step_v"] / c["cmfb_tol_v"]) / math.log(1 / r) - 1e-12)
    return (c["t_sample_ns"] + n * c["period_ns"]) * 1e-3


PHASES = {1: "", 2: "_phi2"}     # bench name suffix of each static clock phase
IREF_OPEN_LOOP = ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "pm_beta_deg")   # from ac_iref


def tone_crossings(c, run, name, beta):
    """(f_unity_hz, pm_deg, f_beta_hz, pm_beta_deg) of the open loop from a tones bench: the gain
    vod/vid fitted at each tone, and where |A| falls through 1 and through 1/beta."""
    ns = 1e-9
    d = measure.load_wrdata(Path(run["run_dir"]) / f"{name}.dat", ["vod", "vid", "vocm"])
    g = measure.tone_gains(d["x"], d["vid"], d["vod"], c["tones_hz"], c["tone_fit_from_ns"] * ns,
                           c["tone_tstop_ns"] * ns)
    fu, pm = measure.gain_crossing(c["tones_hz"], g, 1.0)
    fb, pmb = measure.gain_crossing(c["tones_hz"], g, 1.0 / beta)
    return fu, pm, fb, pmb


def bench_netlist(run):
    """The OTA netlist a bench ran: the first `.include` of its deck (the benches' header includes
    the block's netlist, schematic or extracted, before anything else)."""
    deck = Path(run["run_dir"]) / (Path(run["run_dir"]).name.split("_retry")[0] + ".cir")
    for line in deck.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".include" and len(tok) == 2:
            return Path(tok[1])
    raise measure.MeasureError(f"{deck.name}: no .include of the block's netlist")


def wiring_caps_ff(netlist, pairs):
    """Per side, the differential-mode capacitance (fF) that the netlist's own capacitor elements
    put on each pair of nets (a, b): every capacitor on a or b, the one between a and b counted
    twice (the two sides move in opposite directions), the sum over both sides halved. A
    schematic netlist has no capacitor elements (its devices' own capacitances are in their
    models): 0. Subnodes of an extracted net (<net>.t<n>, <net>.n<n>) count as the net."""
    from oxstep import pex
    net = pex.parse_netlist(Path(netlist).read_text())
    out = {}
    for a, b in pairs:
        total = 0.0
        for n1, n2, c in net["caps"]:
            ends = {pex.base_net(n1), pex.base_net(n2)}
            if ends == {a, b}:
                total += 4 * c          # on both sides, twice each
            elif ends & {a, b}:
                total += c
        out[(a, b)] = total / 2 * 1e15
    return out


def closed_loop_tau_ns(f_beta_mhz, pm_beta_deg):
    """Time constant of the closed loop's dominant pole from the open loop at its crossing
    |A| = 1/beta: f_beta and the phase margin there. The loop gain near the crossing taken as
    w_c/(s (1 + s/p2)): the margin's deficit from 90 deg gives p2 = w_beta/tan(90 - pm) and
    w_c = w_beta sqrt(1 + (w_beta/p2)^2); the closed loop s^2/p2 + s + w_c = 0 has its slower
    pole at p2 (1 - sqrt(1 - 4 w_c/p2))/2, faster than w_beta; with complex poles (4 w_c > p2)
    their envelope decays at p2/2. MeasureError outside 0 < pm < 90 deg."""
    if not 0.0 < pm_beta_deg < 90.0 or not f_beta_mhz > 0.0:
        raise measure.MeasureError(f"f_beta {f_beta_mhz!r} MHz, margin {pm_beta_deg!r} deg: no "
                                   f"two-pole loop")
    w_b = 2 * math.pi * f_beta_mhz * 1e-3               # rad/ns
    p2 = w_b / math.tan(math.radians(90.0 - pm_beta_deg))
    w_c = w_b * math.sqrt(1 + (w_b / p2) ** 2)
    disc = 1 - 4 * w_c / p2
    s1 = p2 * (1 - math.sqrt(disc)) / 2 if disc > 0 else p2 / 2
    return 1.0 / s1


def settling_predicted_ns(f_beta_mhz, pm_beta_deg, caps_ff, i_slew_ua, step_v, tol,
                          c_vg_par_ff=0.0, c_out_par_ff=0.0):
    """Settling of the step bench's integrator to tol of its step, predicted from the open loop's
    crossing |A| = 1/beta (f_beta and the phase margin there, the AC bench's beta and load) and
    the design slew current. caps_ff: the integrator as the step bench builds it (per side: cf,
    cin, cp, cl; cp and cl with the design's estimates of the OTA's input and the CMFB
    capacitors); c_vg_par_ff and c_out_par_ff: the netlist's own wiring capacitance at each
    virtual ground and each output, which the step sees and the AC bench's beta does not.
    - beta' = cf/(cf+cin+cp+c_vg); load C' = cl + c_out + cf(1-beta'); the AC bench's load was
      cl + c_out + cf(1-beta). f_beta' = f_beta * (beta'/beta) * (load/C') (one pole); tau from
      f_beta' and the margin (closed_loop_tau_ns).
    - the input step V cf/cin first moves the output the other way by capacitive division (the
      OTA's output current is finite): y = x cf/(cf+cl+c_out), x = cin Vin/(cin+cp+c_vg+cf -
      cf^2/(cf+cl+c_out)); the bench's step runs V + y and its band is tol (V + y).
    - slews at SR = i_slew/C' until its error is SR tau, then settles linearly:
      t = (V + y - SR tau)/SR + tau ln(SR tau/(tol (V + y)))."""
    cf, cin, cp, cl = (caps_ff[k] for k in ("cf", "cin", "cp", "cl"))
    beta = cf / (cf + cin + cp)
    beta_x = cf / (cf + cin + cp + c_vg_par_ff)
    load = cl + c_out_par_ff + cf * (1 - beta)
    load_x = cl + c_out_par_ff + cf * (1 - beta_x)
    f_b = f_beta_mhz * (beta_x / beta) * (load / load_x)
    c_node_out = cf + cl + c_out_par_ff
    x = cin * (step_v * cf / cin) / (cin + cp + c_vg_par_ff + cf - cf * cf / c_node_out)
    v_run = step_v + x * cf / c_node_out
    sr = i_slew_ua / load_x * 1e3                     # V/us (uA/fF = 1e3 V/us)
    tau_ns = closed_loop_tau_ns(f_b, pm_beta_deg)
    v_lin = sr * tau_ns * 1e-3
    t_slew = max(0.0, v_run - v_lin) / sr * 1e3
    return t_slew + tau_ns * math.log(min(v_run, v_lin) / (tol * v_run))


def figures(sizing, runs):
    """(figures, crosscheck) from the OTA's bench runs (blocks/ota/benches); limits and routes in
    blocks/ota/datasheet.yaml. The open-loop figures are the worse of the two static clock
    phases (phase 1: CMFB refresh capacitors off the outputs; phase 2: on them), each cross-checked
    by the loop bench run in the same phase."""
    c = sizing.bench_context()
    ns = 1e-9
    fig, cross = {}, {}
    # the bench's DC loop holds the output common mode at vcm: anything else is a failed
    # operating point, never a result
    for b in ("ac", "ac_phi2", "ac_iref", "tones", "tones_phi2", "supply"):
        measure.held_at(f"{b}: operating point's output common mode", runs[b]["results"]["vocm_op"],
                        c["vcm"], c["op_cm_tol_v"])
    ac = {ph: runs[f"ac{sfx}"]["results"] for ph, sfx in PHASES.items()}
    # -- the tones benches: the same open loop by a transient in each phase (independent of the
    # AC analysis): loop gain and phase at four tones, crossings interpolated between them
    tones = {ph: tone_crossings(c, runs[f"tones{sfx}"], f"tones{sfx}", c["beta"])
             for ph, sfx in PHASES.items()}
    # -- open-loop figures: the worse phase; the tones bench of that phase is the cross-check
    ph, fig["dc_gain_db"] = measure.smallest_of({p: a["dc_gain_db"] for p, a in ac.items()})
    ph, fig["ugf_mhz"] = measure.smallest_of({p: a["ugf_mhz"] for p, a in ac.items()})
    cross["ugf_mhz"] = tones[ph][0] / 1e6
    ph, fig["phase_margin_deg"] = measure.smallest_of({p: a["phase_margin_deg"] for p, a in ac.items()})
    cross["phase_margin_deg"] = tones[ph][1]
    ph, fig["pm_beta_deg"] = measure.smallest_of({p: a["pm_beta_deg"] for p, a in ac.items()})
    cross["pm_beta_deg"] = tones[ph][3]
    n = len(c["swing_targets"])
    swing = {p: measure.swing_from_points([a[f"swvod_{i}"] for i in range(n)],
                                          [a[f"swgain_{i}"] for i in range(n)], c["swing_drop_db"])
             for p, a in ac.items()}
    _, fig["swing_vpk_diff"] = measure.smallest_of(swing)
    # -- dc sweep: gain and swing by a second route (DC: the phases do not matter)
    dc = measure.load_wrdata(Path(runs["dc"]["run_dir"]) / "dc.dat", ["vod", "vocm"])
    cross["dc_gain_db"] = measure.gain_at_zero(dc["x"], dc["vod"])
    cross["swing_vpk_diff"] = measure.swing_from_sweep(dc["x"], dc["vod"], c["swing_drop_db"])
    # -- step: settling and slew of the large steps, up and down (they settle in phase 2)
    st = measure.load_wrdata(Path(runs["step"]["run_dir"]) / "step.dat", ["vod", "vocm", "phi1"])
    t, vod = st["x"], st["vod"]
    settle, slew = [], []
    for (t0, t1) in c["step_windows_ns"][:2]:
        ts, _ = measure.settling_time(t, vod, t0 * ns, t1 * ns, c["settle_tol"], c["final_span_ns"] * ns)
        settle.append(ts / ns)
        slew.append(measure.slew_rate(t, vod, t0 * ns, (t0 + c["slew_span_ns"]) * ns,
                                      c["slew_window_ns"] * ns) / 1e6)
    fig["settling_ns"] = measure.largest(settle)
    fig["slew_v_per_us"] = measure.smallest(slew)
    # settling predicted from the phase-2 AC loop gain's crossing (f_beta and the margin there)
    # and the design slew current, with the load the step sees: the netlist's own wiring
    # capacitance at the virtual grounds and the outputs (read from the netlist ac_phi2 ran;
    # none in a schematic netlist)
    par = wiring_caps_ff(bench_netlist(runs["ac_phi2"]), (("inp", "inn"), ("outp", "outn")))
    cross["settling_ns"] = settling_predicted_ns(
        ac[2]["f_beta_mhz"], ac[2]["pm_beta_deg"], c["settle_caps_ff"], c["slew_current_ua"],
        c["step_big_v"], c["settle_tol"], par[("inp", "inn")], par[("outp", "outn")])
    cross["slew_v_per_us"] = c["slew_predicted_v_per_us"]
    # -- common mode: cmfb bench (from an initial error) and cmbal bench (from balance)
    cm = measure.load_wrdata(Path(runs["cmfb"]["run_dir"]) / "cmfb.dat", ["vocm", "phi1"])
    tend = cm["x"][-1]
    fig["cm_error_mv"] = measure.max_abs_dev(cm["x"], cm["vocm"], c["vcm"], tend - c["period_ns"] * ns,
                                             tend) * 1e3
    times = [(k * c["period_ns"] + c["t_sample_ns"]) * ns for k in range(c["cmfb_periods"])]
    samples = measure.sample_at(cm["x"], cm["vocm"], times)
    fig["cmfb_settle_us"] = measure.settle_of_samples(times, samples, c["cmfb_tol_v"]) / 1e-6
    cross["cmfb_settle_us"] = cmfb_settle_predicted_us(sizing.devices(), c)
    cb = measure.load_wrdata(Path(runs["cmbal"]["run_dir"]) / "cmbal.dat", ["vocm", "vicm", "phi1"])
    tend = cb["x"][-1]
    cross["cm_error_mv"] = measure.max_abs_dev(cb["x"], cb["vocm"], c["vcm"],
                                               tend - c["period_ns"] * ns, tend) * 1e3
    su = runs["supply"]["results"]
    fig["supply_current_ua"] = su["supply_current_ua"]
    cross["supply_current_ua"] = su["supply_current_tran_ua"]
    # -- biased from B1 (ac_iref: the ac bench of phase 1 with B1's iout1 into pin ibias): each
    # against the same quantity with the ideal source (ac of phase 1; the supply bench's
    # operating point, phase 1 too), within a tolerance that holds B1's spread of its current
    ir = runs["ac_iref"]["results"]
    for fid in IREF_OPEN_LOOP:
        fig[f"{fid}_iref"] = ir[fid]
        cross[f"{fid}_iref"] = ac[1][fid]
    fig["supply_current_ua_iref"] = ir["supply_current_ua"]
    fig["swing_vpk_diff_iref"] = measure.swing_from_points([ir[f"swvod_{i}"] for i in range(n)],
                                                           [ir[f"swgain_{i}"] for i in range(n)],
                                                           c["swing_drop_db"])
    cross["swing_vpk_diff_iref"] = swing[1]
    cross["supply_current_ua_iref"] = su["supply_current_ua"]
    return ({k: float(v) for k, v in fig.items()}, {k: float(v) for k, v in cross.items()})
