"""B3's figures and their cross-checks from the runs of its benches (blocks/biquad/benches/*.cir.j2);
called by the flow's sim step (oxstep.bench). Limits and each route: blocks/biquad/datasheet.yaml.
The tone is measured as the specification's section 4.1 defines it: the differential output
sampled once per clock at the end of phase 1 (the phase in which it is held), a window of whole
output periods (full form: 16, the specification's R1; short form: 4, CI) opened once the tone's
residual transient is below the form's settle resolution, THD over harmonics 2 to 8 of the
coherent FFT (oxstep.tone). Each tone figure's cross-check is the window's reading predicted by a
least-squares fit of the periodic tone beside the filter's decaying pole pair on a longer window
that is not whole periods (tone_routes); the fit's steady state, the resolution floor and the
residual transient's leakage are reported beside the figures (notes)."""
import math
from pathlib import Path

import numpy as np

from oxstep import measure, tone

SAMPLE_INSTANTS_NS = (10.0, 20.0, 100.0, 200.0)   # THD reported against the sampling instant
LEAKAGE_SHARE = 0.1          # the share of the residual transient's leakage taken as unresolved


def load_thd(run):
    """The thd bench's waveforms; ngspice writes a time point twice at some breakpoints (the
    same time, the values of the point accepted last): the earlier of two equal times is dropped,
    and times that go back raise (MeasureError)."""
    d = measure.load_wrdata(Path(run["run_dir"]) / "thd.dat",
                            ["vp", "vn", "idd", "phi1", "phi1d", "phi2", "phi2d"])
    t = d["x"]
    dt = np.diff(t)
    if np.any(dt < 0):
        raise measure.MeasureError("thd.dat: time goes back")
    keep = np.append(dt > 0, True)
    return {k: v[keep] for k, v in d.items()}


def sample_times(c):
    """End of phase 1 before the k-th phase 2 (k = 1 .. n_clocks - 1): clk falls at
    t_hold + k T; the sample is taken sample_before_ns earlier (the output is held all phase 1)."""
    t0 = c["t_hold_us"] * 1e-6
    per = c["period_ns"] * 1e-9
    k = np.arange(1, c["n_clocks"])
    return t0 + k * per - c["sample_before_ns"] * 1e-9


def window(c):
    """(index of the window's first sample in sample_times, its start time)."""
    i0 = c["n_settle"]
    return i0, sample_times(c)[i0]


def crossing_times(t, v, level, rising):
    """Times where v crosses level in one sense (linear interpolation)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (0 - s[idx]) / (s[idx + 1] - s[idx])


def load_clocks(run):
    """The clocks bench's phase waveforms (gear at a 2 ns cap), as load_thd reads the thd bench's."""
    d = measure.load_wrdata(Path(run["run_dir"]) / "clocks.dat", ["phi1", "phi1d", "phi2", "phi2d"])
    dt = np.diff(d["x"])
    if np.any(dt < 0):
        raise measure.MeasureError("clocks.dat: time goes back")
    keep = np.append(dt > 0, True)
    return {k: v[keep] for k, v in d.items()}


def nonoverlap_ns(t, d, level, t_from, t_to, reduce="min"):
    """Smallest gap between a falling phase and the next rising one over the falling edges in
    [t_from, t_to]: phi1d falls -> phi2 rises, and phi2d falls -> phi1 rises (the delayed phase
    is the last of a pair to open), each at `level`. reduce 'median': each pair's median gap, the
    smaller of the two. MeasureError when a falling edge has no rising edge after it."""
    if reduce not in ("min", "median"):
        raise ValueError(f"reduce {reduce!r}")
    per_pair = []
    for fall, rise in (("phi1d", "phi2"), ("phi2d", "phi1")):
        tf = crossing_times(t, d[fall], level, rising=False)
        tr = crossing_times(t, d[rise], level, rising=True)
        tf = tf[(tf > t_from) & (tf <= t_to)]
        tr = tr[tr > t_from]
        if len(tf) < 4 or len(tr) < 4:
            raise measure.MeasureError(f"too few edges of {fall}/{rise} after {t_from:.3g} s")
        gaps = []
        for x in tf:
            nxt = tr[tr > x]
            if not len(nxt):
                raise measure.MeasureError(f"{fall} falls at {x:.6g} s with no {rise} edge after it")
            gaps.append(nxt[0] - x)
        per_pair.append(min(gaps) if reduce == "min" else float(np.median(gaps)))
    return min(per_pair) * 1e9


def direct_image_dbc(t, v, f0, t_start, periods, order):
    """An image's level by direct correlation on the simulator's own time points (trapezoidal
    integral of v(t) e^{-j w t} over whole periods): the cross-check of tone.images."""
    t_end = t_start + periods / f0
    m = (t >= t_start) & (t <= t_end)
    tt = np.concatenate([[t_start], t[m], [t_end]])
    vv = np.interp(tt, t, v)
    def amp(f):
        z = vv * np.exp(-2j * math.pi * f * tt)
        return 2 * abs(np.trapezoid(z, tt)) / (t_end - t_start)
    return 20 * math.log10(amp(order * f0) / amp(f0))


def fit_window(c, n_samples):
    """(first, last + 1) of the cross-check's fit: from sample fit_start to the window's end, one
    sample later when that span would hold whole output periods (the fit must not span the FFT's
    own bins)."""
    first, stop = c["fit_start"], c["n_settle"] + c["n_window"]
    if stop > n_samples:
        raise measure.MeasureError(f"{n_samples} samples, the window ends at {stop}")
    if (stop - first) % c["steps"] == 0:
        first += 1
    return first, stop


def tone_routes(c, x_all):
    """The window's tone by the coherent FFT (the figures) and by the independent route (the
    cross-checks): a least-squares fit, on samples from fit_start to the window's end (not whole
    periods), of DC and harmonics 1 to 8 beside the filter's decaying pole pair; its model continued
    over the window predicts what the FFT of the window must read (the steady tone plus the residual
    transient's leakage) and gives the steady state. floor: where a harmonic or spur is not resolved
    (three times the fit's residual per bin of the window); leakage: the residual transient's
    largest share of a harmonic bin."""
    i0, n, periods = c["n_settle"], c["n_window"], c["periods"]
    x = x_all[i0:i0 + n]
    if len(x) != n:
        raise measure.MeasureError(f"window holds {len(x)} samples, not {n}")
    fft = tone.tone_figures(x, periods, min_periods=periods)
    a, b = fit_window(c, len(x_all))
    fit = tone.fit_with_pole_pair(x_all[a:b], c["steps"], c["pole_radius"], c["pole_angle"])
    pred = tone.fit_model(fit, np.arange(i0 - a, i0 - a + n))
    pfig = tone.tone_figures(pred, periods, min_periods=periods)
    a1 = fft["a1"]
    leak = tone.transient_leakage(fit, i0 - a, n, periods)
    # not resolved: within three times the fit's residual per bin of the window, or within a tenth
    # of the residual transient's largest leakage into a harmonic bin (the fitted transient's own
    # error)
    floor_amp = 3 * fit["residual_rms"] * math.sqrt(2.0 / n) + LEAKAGE_SHARE * max(leak.values())
    st = fit["amps"]
    notes = {
        "thd_steady_db": 10 * math.log10(sum(st[k] ** 2 for k in range(2, 9)) / st[1] ** 2),
        "h_steady_dbc": {k: 20 * math.log10(max(st[k], 1e-30) / st[1]) for k in range(2, 9)},
        "amplitude_steady_v": st[1],
        "pole_radius": fit["r"], "pole_angle": fit["theta"],
        "fit_samples": [a, b], "fit_residual_rms_v": fit["residual_rms"],
        "floor_dbc": 20 * math.log10(floor_amp / a1),
        "leakage_dbc": 20 * math.log10(max(max(leak.values()), 1e-30) / a1),
    }
    return x, pred, fft, pfig, floor_amp, notes


def _floored_dbc(amp, floor_amp, a1):
    """A component's dBc, or the floor's where it is below the floor (not resolved)."""
    return 20 * math.log10(max(amp, floor_amp) / a1)


def sfdr_floored_db(amps, periods, floor_amp):
    """The fundamental over the largest other bin strictly between DC and fs/2 (as
    tone.tone_figures), the floor standing for any bin below it."""
    n2 = len(amps) - 1
    others = [m for m in range(1, n2) if m != periods]
    return 20 * math.log10(amps[periods] / max(max(amps[m] for m in others), floor_amp))


def figures(sizing, runs, corner=None, form="full", source="schematic"):
    c = sizing.bench_context(form)
    fig, cross = {}, {}
    d = load_thd(runs["thd"])
    t = d["x"]
    vd = d["vp"] - d["vn"]
    ts = sample_times(c)
    x_all = tone.samples_at(t, vd, ts)
    i0, t_win = window(c)
    n = c["n_window"]
    x, pred, tf, pf, floor_amp, notes = tone_routes(c, x_all)
    a1 = tf["a1"]
    # the window opens only once the residual transient is below the form's resolution
    resid = tone.settled_envelope(x_all[:i0 + n], c["steps"], i0, a1)
    notes["settle_residual"] = resid
    if not resid <= c["settle_resolution"]:
        raise measure.MeasureError(f"tone not settled: period-to-period residual {resid:.3g} of A1 "
                                   f"over the window (resolution {c['settle_resolution']:g})")
    fig["thd_db"] = tf["thd_db"]
    cross["thd_db"] = pf["thd_db"]
    famp = tone.coherent_spectrum(x, c["periods"], c["periods"])
    pamp = tone.coherent_spectrum(pred, c["periods"], c["periods"])
    fig["sfdr_db"] = sfdr_floored_db(famp, c["periods"], floor_amp)
    cross["sfdr_db"] = sfdr_floored_db(pamp, c["periods"], floor_amp)
    for k in range(2, 9):
        fig[f"h{k}_dbc"] = _floored_dbc(tf["h_amp"][k], floor_amp, a1)
        cross[f"h{k}_dbc"] = _floored_dbc(pf["h_amp"][k], floor_amp, pf["a1"])
    fig["amplitude_v"] = a1
    cross["amplitude_v"] = pf["a1"]
    # THD against the sampling instant (reported beside: the output is held in phase 1 but still
    # settles early in it)
    notes["thd_by_sample_before_ns"] = {}
    for before in SAMPLE_INSTANTS_NS:
        cc = dict(c, sample_before_ns=before)
        xs = tone.samples_at(t, vd, sample_times(cc))[i0:i0 + n]
        notes["thd_by_sample_before_ns"][before] = tone.tone_figures(
            xs, c["periods"], min_periods=c["periods"])["thd_db"]
    # the hold's images on the continuous output, over the same window
    f0 = 1.0 / (c["steps"] * c["period_ns"] * 1e-9)
    im = tone.images(t, vd, f0, t_win, c["periods"])
    for order in (15, 17):
        fig[f"image{order}_dbc"] = im[order]
        cross[f"image{order}_dbc"] = direct_image_dbc(t, vd, f0, t_win, c["periods"], order)
    # supply current over the window's whole periods
    m = (t >= t_win) & (t <= t_win + c["periods"] / f0)
    tt = t[m]
    fig["supply_current_ua"] = -np.trapezoid(d["idd"][m], tt) / (tt[-1] - tt[0]) * 1e6
    # cross-check: the static current of another run (phase 1 held) plus the drivers' estimate
    cross["supply_current_ua"] = (runs["clocks"]["results"]["idd_static_ua"]
                                  + sizing.dynamic_supply_ua())
    # non-overlap of the phases: the clocks bench's gear run over one output period of clocks
    level = c["nonoverlap_level"] * c["vdd"]
    per = c["period_ns"] * 1e-9
    g_from = c["t_hold_us"] * 1e-6 + c["clocks_gap_first"] * per
    dc = load_clocks(runs["clocks"])
    fig["nonoverlap_ns"] = nonoverlap_ns(dc["x"], dc, level, g_from, g_from + c["steps"] * per)
    notes["nonoverlap_meas_clocks_5_6_ns"] = runs["clocks"]["results"]["nonoverlap_min_ns"]
    # cross-check: the tone's own run over its window, each pair's median gap
    cross["nonoverlap_ns"] = nonoverlap_ns(t, d, level, t_win, t_win + c["periods"] / f0,
                                           reduce="median")
    # the power-up from zero (typical corner only: sizing.BENCH_CORNERS)
    if "powerup" in runs:
        fig["powerup_drift_mv"] = powerup_drift_mv(c, runs["powerup"], source)
        cross["powerup_drift_mv"] = runs["powerup"]["results"]["drift_meas_mv"]
    return fig, cross, notes


def powerup_drift_mv(c, run, source="schematic"):
    """Route 2 of the power-up figure: the largest change of any node over the last output
    period, on ngspice's linearised grid (one point per clock, 0.1 us before each phase 2). On
    the extracted netlist the nodes that keep their names (sizing.powerup_nodes)."""
    nodes = c["powerup_nodes"] if source == "schematic" else c["powerup_nodes_extracted"]
    d = measure.load_wrdata(Path(run["run_dir"]) / "powerup.dat", [f"n{i}" for i in range(len(nodes))])
    t = d["x"]
    per = c["period_ns"] * 1e-9
    t2 = c["powerup_t_stop_us"] * 1e-6
    t1 = t2 - c["steps"] * per
    if abs(t[-1] - t2) > 1e-12 or t[0] > t1:
        raise measure.MeasureError(f"power-up grid ends at {t[-1]:.9g} s, not {t2:.9g} s")
    worst = 0.0
    for i in range(len(nodes)):
        a, b = np.interp([t1, t2], t, d[f"n{i}"])
        worst = max(worst, abs(b - a))
    return worst * 1e3
