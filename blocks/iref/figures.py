"""B1's figures and their cross-checks from the runs of its benches (blocks/iref/benches/*.cir.j2);
called by the flow's sim and pexsim steps (oxstep.bench). Limits and the description of each route:
blocks/iref/datasheet.yaml."""
from pathlib import Path

import numpy as np

from oxstep import measure


def _tag(v):
    return f"{v:.2f}".rstrip("0").rstrip(".").replace(".", "v")


def startup_time_us(sizing, c, run, name, ramp_us):
    """Time from the ramp's start until every output stays within the band of its final value
    (the mean of the last r4_final_span_us). A reference whose final current lies outside R3's
    band about the design value did not reach its design state (stuck at zero or elsewhere):
    the whole simulated time, a miss with its value."""
    n = c["n_outputs"]
    cols = [f"i{k}" for k in range(1, n + 1)]
    d = measure.load_wrdata(Path(run["run_dir"]) / f"{name}.dat", cols + ["vdd"])
    t = d["x"]
    t_end = t[-1]
    finals = [measure.final_value(t, d[k], t_end, c["r4_final_span_us"] * 1e-6) for k in cols]
    lo, hi = (1 - c["r3_tol"]) * c["i_design_ua"] * 1e-6, (1 + c["r3_tol"]) * c["i_design_ua"] * 1e-6
    if not all(lo <= f <= hi for f in finals):
        return t_end / 1e-6
    return measure.band_entry_time(t, [d[k] for k in cols], finals, c["r4_band"], never=t_end) / 1e-6


def figures(sizing, runs, corner):
    """(figures, crosscheck) of the reference at one corner (mos, cap, res)."""
    c = sizing.bench_context()
    mos, _cap, res = corner
    n = c["n_outputs"]
    fig, cross = {}, {}
    r3 = runs["r3"]["results"]
    predicted = sizing.predicted_current_ua(mos, res)
    for k in range(1, n + 1):
        for v in c["supplies"]:
            fig[f"iout{k}_ua_{_tag(v)}"] = r3[f"iout{k}_a_{_tag(v)}"] * 1e6
            cross[f"iout{k}_ua_{_tag(v)}"] = predicted
    # R4: start-up from the zero state at each ramp (gear, waveform measured here); cross-check:
    # the same ramp integrated by the trapezoidal rule at half the step, timed by ngspice's meas
    for ramp, name in zip(c["ramps_us"], ("r4_ramp1", "r4_ramp10")):
        key = f"startup_us_ramp{ramp:g}us"
        fig[key] = startup_time_us(sizing, c, runs[name], name, ramp)
        rx = runs[name.replace("r4_", "r4x_")]["results"]
        cross[key] = measure.largest([max(rx[f"tlo{k}"], rx[f"thi{k}"]) for k in range(1, n + 1)]) / 1e-6
    # supply sensitivity: the three operating points of r3; cross-check: the DC sweep
    lo_v, hi_v, mid = min(c["supplies"]), max(c["supplies"]), c["vdd"]
    sens = [abs(r3[f"iout{k}_a_{_tag(hi_v)}"] - r3[f"iout{k}_a_{_tag(lo_v)}"])
            / r3[f"iout{k}_a_{_tag(mid)}"] / (hi_v - lo_v) * 100 for k in range(1, n + 1)]
    fig["supply_sensitivity_pct_per_v"] = measure.largest(sens)
    ls = measure.load_wrdata(Path(runs["linesweep"]["run_dir"]) / "linesweep.dat",
                             [f"i{k}" for k in range(1, n + 1)])
    sens_x = []
    for k in range(1, n + 1):
        i_lo, i_mid, i_hi = (float(np.interp(v, ls["x"], ls[f"i{k}"])) for v in (lo_v, mid, hi_v))
        sens_x.append(abs(i_hi - i_lo) / i_mid / (hi_v - lo_v) * 100)
    cross["supply_sensitivity_pct_per_v"] = measure.largest(sens_x)
    zs = runs["zero_state"]["results"]
    fig["zero_state_ua"] = zs["iout1_a_end"] * 1e6
    cross["zero_state_ua"] = r3[f"iout1_a_{_tag(c['vdd'])}"] * 1e6
    fig["supply_current_ua"] = r3[f"idd_a_{_tag(c['vdd'])}"] * 1e6
    cross["supply_current_ua"] = zs["idd_a_end"] * 1e6
    # compliance at the low supply: DC sweep (figure) and transient ramp (cross-check)
    co = runs["compliance"]
    margins, margins_t = [], []
    tr = measure.load_wrdata(Path(runs["compliance_tran"]["run_dir"]) / "compliance_tran.dat",
                             [f"i{k}" for k in range(1, n + 1)])
    ramp_s = c["compliance_ramp_us"] * 1e-6
    for k in range(1, n + 1):
        v_load = co["results"][f"vload{k}_v"]
        sw = measure.load_wrdata(Path(co["run_dir"]) / f"compliance{k}.dat", ["i"])
        margins.append(measure.compliance_edge(sw["x"], sw["i"], v_load, c["compliance_drop"]) - v_load)
        v_t = tr["x"] / ramp_s * c["v_low"]
        margins_t.append(measure.compliance_edge(v_t, tr[f"i{k}"], v_load, c["compliance_drop"]) - v_load)
    fig["compliance_margin_mv"] = measure.smallest(margins) * 1e3
    cross["compliance_margin_mv"] = measure.smallest(margins_t) * 1e3
    return ({k: float(v) for k, v in fig.items()}, {k: float(v) for k, v in cross.items()})
