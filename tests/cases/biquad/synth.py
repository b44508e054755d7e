"""Made-up run folders for the tests of blocks/biquad/figures.py (test inputs, not a circuit and not
a simulation): a thd.dat and a powerup.dat in ngspice's wrdata layout, and the RESULT values of the
clocks and powerup benches, as oxstep/bench.py hands them to figures(sizing, runs, corner).

thd.dat: the differential output is a tone held for a whole clock (zero-order hold) that changes
STEP_NS after each clock's falling edge (in phase 2) and is constant through the sample instants of
figures.sample_times; the phases switch on linear edges whose crossings of the non-overlap level
fall at the planted times; i(Vdd) is a constant draw plus one triangular spike per clock. Every
waveform is piecewise linear on its own breakpoints, and the file's time points hold all of them,
so the reader's linear interpolation gives the planted values exactly. Values are written with 17
significant digits (ngspice writes 9; the layout, a header line then `time col1 col2 ...`, is the
one ngspice writes with `set wr_singlescale` and `set wr_vecnames`). layout='pairs' writes what
ngspice writes without those two options: no header, a time column before every vector."""
import copy
import functools
import importlib.util
import math
from pathlib import Path

import numpy as np

from oxstep import kit

BIQUAD = kit.REPO / "blocks" / "biquad"
THD_COLUMNS = ["v(outp)", "v(outn)", "i(vdd)", "v(xbq.phi1)", "v(xbq.phi1d)", "v(xbq.phi2)",
               "v(xbq.phi2d)"]
FMT = "%.16e"

# the planted tone (peak differential volts, dBc, radians)
A1 = 0.4
PHASE1 = 0.37
DC_DIFF = 0.002                  # a differential offset (bin 0: in neither THD nor SFDR)
VCM_OFFSET = 0.011               # the outputs' common mode sits this far above vcm
HARMONICS = {2: (-62.0, 0.7), 3: (-55.0, 2.1), 4: (-70.0, -0.4), 5: (-58.0, -1.3),
             6: (-75.0, 1.9), 7: (-66.0, 0.2), 8: (-72.0, 0.0)}    # k = 8 at fs/2: phase 0
STEP_NS = 50.0                   # the held output changes this long after clk falls
STEP_WIDTH_S = 1e-12             # an instantaneous step: two time points 1 ps apart
FILL_PER_CLOCK = 32              # further time points per clock (the bench's 20 ns step cap)

# the phases: crossings of the non-overlap level after each clk edge (ns)
PHI_FALL_NS = 1.0                # phi1 falls (phi2 falls) this long after clk falls (rises)
PHI_DELAY_NS = 2.0               # the delayed phase follows its phase after this long
GAP_A_NS = 1.5                   # phi1d falls -> phi2 rises
GAP_B_NS = 1.7                   # phi2d falls -> phi1 rises
EDGE_NS = 0.5                    # each phase edge's 0-to-VDD time

# i(Vdd): ngspice's sign (a source that delivers current shows a negative current)
IDD_STATIC_UA = 200.0
IDD_SPIKE_UA = 500.0             # a triangle 20 ns wide at each clk fall: 10 ns x 500 uA per clock
IDD_SPIKE_NS = 20.0


def load_module(name):
    path = BIQUAD / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"oxstep_test_biquad_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@functools.lru_cache(maxsize=None)
def sizing():
    return load_module("sizing")


@functools.lru_cache(maxsize=None)
def figures_module():
    return load_module("figures")


@functools.lru_cache(maxsize=None)
def _context(form="full"):
    return sizing().bench_context(form)


@functools.lru_cache(maxsize=None)
def _dynamic():
    return sizing().dynamic_supply_ua()


class Sizing:
    """B3's sizing module as figures() uses it (bench_context, dynamic_supply_ua), with the values
    computed once by the real module (a fresh copy of the context each call)."""
    BENCH_CORNERS = property(lambda self: sizing().BENCH_CORNERS)

    def bench_context(self, form="full"):
        return copy.deepcopy(_context(form))

    def dynamic_supply_ua(self):
        return _dynamic()


def context():
    return Sizing().bench_context()


def expected_idd_ua():
    c = context()
    return IDD_STATIC_UA + IDD_SPIKE_UA * IDD_SPIKE_NS / 2 / c["period_ns"]


# ------------------------------------------------------------------ the tone
def tone_values(k, a1=A1, harmonics=None, transient=None):
    """The held differential value after clock k's transfer (k may be -1: the value before it).
    transient: (c, r) adds c * r**k (V) for k >= 0."""
    harmonics = HARMONICS if harmonics is None else harmonics
    k = np.asarray(k, dtype=float)
    x = DC_DIFF + a1 * np.cos(2 * np.pi * k / 16 + PHASE1)
    for h, (dbc, ph) in harmonics.items():
        x = x + a1 * 10 ** (dbc / 20) * np.cos(2 * np.pi * h * k / 16 + ph)
    if transient is not None:
        c, r = transient
        x = x + np.where(k >= 0, c * r ** np.maximum(k, 0), 0.0)
    return x


def planted_thd_db(harmonics=None):
    h = HARMONICS if harmonics is None else harmonics
    return 10 * math.log10(sum(10 ** (d / 10) for d, _ in h.values()))


def planted_sfdr_db(harmonics=None):
    """Against harmonics 2 .. 7 (harmonic 8 lies in the Nyquist bin, outside SFDR)."""
    h = HARMONICS if harmonics is None else harmonics
    return -max(d for k, (d, _) in h.items() if 2 <= k <= 7)


def harmonics_for_thd(thd_db, base=None):
    """HARMONICS scaled alike so that their THD is thd_db."""
    base = HARMONICS if base is None else base
    shift = thd_db - planted_thd_db(base)
    return {k: (d + shift, p) for k, (d, p) in base.items()}


# ------------------------------------------------------------------ waveforms
def _edge(tc, rising, vdd, level):
    """Breakpoints of a linear edge that crosses level * vdd at tc."""
    tr = EDGE_NS * 1e-9
    if rising:
        return [(tc - level * tr, 0.0), (tc + (1 - level) * tr, vdd)]
    return [(tc - (1 - level) * tr, vdd), (tc + level * tr, 0.0)]


def phase_edges(c, gaps_a=None, gaps_b=None, stop_rising=None):
    """{phase: [(t, v), ...]} breakpoints. gaps_a / gaps_b: {clock: gap_ns} overriding GAP_A_NS
    (phi1d falls -> phi2 rises) / GAP_B_NS (phi2d falls -> phi1 rises) at that clock.
    stop_rising: (phase, clock): that phase never rises again from that clock on."""
    vdd, level = c["vdd"], c["nonoverlap_level"]
    per, th = c["period_ns"] * 1e-9, c["t_hold_us"] * 1e-6
    gaps_a, gaps_b = gaps_a or {}, gaps_b or {}
    pts = {p: [] for p in ("phi1", "phi1d", "phi2", "phi2d")}
    pts["phi1"].append((0.0, vdd))
    pts["phi1d"].append((0.0, vdd))
    pts["phi2"].append((0.0, 0.0))
    pts["phi2d"].append((0.0, 0.0))
    stopped = set()
    for k in range(c["n_clocks"]):
        tf = th + k * per
        tr = tf + per / 2
        t1f = tf + PHI_FALL_NS * 1e-9
        t1df = t1f + PHI_DELAY_NS * 1e-9
        t2r = t1df + gaps_a.get(k, GAP_A_NS) * 1e-9
        t2dr = t2r + PHI_DELAY_NS * 1e-9
        t2f = tr + PHI_FALL_NS * 1e-9
        t2df = t2f + PHI_DELAY_NS * 1e-9
        t1r = t2df + gaps_b.get(k, GAP_B_NS) * 1e-9
        t1dr = t1r + PHI_DELAY_NS * 1e-9
        if stop_rising is not None and k >= stop_rising[1]:
            stopped.add(stop_rising[0])
        for name, t_fall, t_rise, fall_first in (("phi1", t1f, t1r, True), ("phi1d", t1df, t1dr, True),
                                                 ("phi2", t2f, t2r, False),
                                                 ("phi2d", t2df, t2dr, False)):
            edges = [(t_fall, False), (t_rise, True)]
            edges.sort()
            for t, rising in edges:
                if rising and name in stopped:
                    continue
                if not rising and name in stopped and pts[name][-1][1] == 0.0:
                    continue
                pts[name] += _edge(t, rising, vdd, level)
    return pts


def output_points(c, values_of):
    """Breakpoints of the held differential output: values_of(k) after clock k's step."""
    per, th = c["period_ns"] * 1e-9, c["t_hold_us"] * 1e-6
    ks = np.arange(c["n_clocks"])
    vals = values_of(np.arange(-1, c["n_clocks"]))
    pts = [(0.0, float(vals[0]))]
    for k in ks:
        t = th + k * per + STEP_NS * 1e-9
        pts.append((t, float(vals[k])))                   # vals[k] is clock k-1's value
        pts.append((t + STEP_WIDTH_S, float(vals[k + 1])))
    return pts


def idd_points(c, static_ua=IDD_STATIC_UA, spike_ua=IDD_SPIKE_UA):
    per, th = c["period_ns"] * 1e-9, c["t_hold_us"] * 1e-6
    i0, ipk, w = -static_ua * 1e-6, -spike_ua * 1e-6, IDD_SPIKE_NS * 1e-9
    pts = [(0.0, i0)]
    for k in range(c["n_clocks"]):
        tf = th + k * per
        pts += [(tf, i0), (tf + w / 2, i0 + ipk), (tf + w, i0)]
    return pts


def _grid(c, breakpoint_lists, t_last):
    """Every breakpoint, the sample instants, the window's end and FILL_PER_CLOCK points per clock
    (fill points within 1 ps of another point left out), up to t_last."""
    fig = figures_module()
    per = c["period_ns"] * 1e-9
    f0 = 1.0 / (c["steps"] * per)
    _i0, t_win = fig.window(c)
    must = [t for pts in breakpoint_lists for t, _ in pts]
    must += list(fig.sample_times(c)) + [t_win + c["periods"] / f0, c["t_stop_us"] * 1e-6]
    must = np.unique(np.array([t for t in must if t <= t_last] + [t_last]))
    must = must[np.concatenate([[True], np.diff(must) > 1e-15])]      # one of two points 1 fs apart
    fill = np.arange(0.0, t_last, per / FILL_PER_CLOCK)
    idx = np.searchsorted(must, fill)
    near = np.zeros(fill.size, dtype=bool)
    for j in (idx - 1, idx):
        ok = (j >= 0) & (j < must.size)
        near[ok] |= np.abs(must[j[ok]] - fill[ok]) < 1e-12
    t = np.unique(np.concatenate([must, fill[~near]]))
    assert np.all(np.diff(t) > 1e-16), "time points too close"
    return t


def _at(t, pts):
    tp = np.array([p[0] for p in pts])
    vp = np.array([p[1] for p in pts])
    assert np.all(np.diff(tp) > 0), "breakpoints not increasing"
    return np.interp(t, tp, vp)


def thd_waveforms(c=None, a1=A1, harmonics=None, transient=None, gaps_a=None, gaps_b=None,
                  stop_rising=None, idd_static_ua=IDD_STATIC_UA, t_last=None):
    """{'time', 'v(outp)', ...}: the thd bench's waveforms on one grid up to t_last (default the
    bench's stop time)."""
    c = c or context()
    t_last = c["t_stop_us"] * 1e-6 if t_last is None else t_last
    vd = output_points(c, lambda k: tone_values(k, a1, harmonics, transient))
    ph = phase_edges(c, gaps_a, gaps_b, stop_rising)
    idd = idd_points(c, idd_static_ua)
    t = _grid(c, [vd, idd] + list(ph.values()), t_last)
    vdiff = _at(t, vd)
    vcm = c["vcm"] + VCM_OFFSET
    return {"time": t, "v(outp)": vcm + vdiff / 2, "v(outn)": vcm - vdiff / 2,
            "i(vdd)": _at(t, idd), "v(xbq.phi1)": _at(t, ph["phi1"]),
            "v(xbq.phi1d)": _at(t, ph["phi1d"]), "v(xbq.phi2)": _at(t, ph["phi2"]),
            "v(xbq.phi2d)": _at(t, ph["phi2d"])}


def write_wrdata(path, columns, layout="single"):
    """columns: {'time': t, name: values, ...} in file order. layout 'single': a header line of the
    names, then `t v1 v2 ...` (wr_singlescale, wr_vecnames); 'pairs': no header, `t v1 t v2 ...`."""
    names = list(columns)
    assert names[0] == "time"
    t = columns["time"]
    if layout == "single":
        data = np.column_stack([columns[n] for n in names])
        head = " ".join(f"{n:<16s}" for n in names)
    elif layout == "pairs":
        data = np.column_stack([x for n in names[1:] for x in (t, columns[n])])
        head = None
    else:
        raise ValueError(layout)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="\n") as fh:
        if head is not None:
            fh.write(" " + head + "\n")
        np.savetxt(fh, data, fmt=FMT, delimiter=" ")
    return path


def thd_run(run_dir, layout="single", **kw):
    """A thd run folder: {'run_dir', 'results'} as oxstep/bench.py builds it."""
    w = thd_waveforms(**kw)
    write_wrdata(Path(run_dir) / "thd.dat", w, layout)
    return {"run_dir": str(run_dir), "results": {"points": float(w["time"].size)}}


def clocks_run(nonoverlap_min_ns=min(GAP_A_NS, GAP_B_NS), idd_static_ua=None, run_dir=None,
               gaps_a=None, gaps_b=None, stop_rising=None, write_waveforms=True):
    """The clocks bench's run: its RESULTs (ngspice's meas of clocks 5 and 6, the static current)
    and its phase waveforms (clocks.dat, the bench's clocks_bench_clocks clocks, gaps as
    phase_edges plants them) in run_dir (a new temporary folder when not given)."""
    import tempfile
    if idd_static_ua is None:
        idd_static_ua = expected_idd_ua() - _dynamic()
    run_dir = Path(run_dir) if run_dir else Path(tempfile.mkdtemp(prefix="synth_clocks_"))
    if write_waveforms:
        c = dict(context())
        c["n_clocks"] = c["clocks_bench_clocks"]
        ph = phase_edges(c, gaps_a, gaps_b, stop_rising)
        t_last = c["t_hold_us"] * 1e-6 + c["clocks_bench_clocks"] * c["period_ns"] * 1e-9
        t = _grid_plain(list(ph.values()), t_last, c["period_ns"] * 1e-9)
        cols = {"time": t}
        for name in ("phi1", "phi1d", "phi2", "phi2d"):
            cols[f"v(xbq.{name})"] = _at(t, ph[name])
        write_wrdata(run_dir / "clocks.dat", cols)
    return {"run_dir": str(run_dir),
            "results": {"nonoverlap_min_ns": float(nonoverlap_min_ns),
                        "idd_static_ua": float(idd_static_ua)}}


def _grid_plain(breakpoint_lists, t_last, per):
    """Every breakpoint up to t_last and FILL_PER_CLOCK points per clock."""
    must = [t for pts in breakpoint_lists for t, _ in pts if t <= t_last] + [t_last]
    fill = list(np.arange(0.0, t_last, per / FILL_PER_CLOCK))
    t = np.unique(np.round(np.array(must + fill), 16))
    return t[np.concatenate([[True], np.diff(t) > 1e-15])]


# ------------------------------------------------------------------ power-up
def powerup_columns(c=None, drifts_mv=None, n_points=None, t_first=0.0):
    """The power-up bench's linearised grid (one point per clock from t_first) up to
    powerup_t_stop_us (or n_points points), one column per node of powerup_nodes: each node a
    constant, plus a sine of the output period (the same at the two instants one period apart),
    plus a straight drift of drifts_mv[i] per output period (0 where not given)."""
    c = c or context()
    per = c["period_ns"] * 1e-9
    t2 = c["powerup_t_stop_us"] * 1e-6
    if n_points is None:
        n_points = int(round((t2 - t_first) / per)) + 1
    t = t_first + np.arange(n_points) * per
    p_out = c["steps"] * per
    drifts_mv = drifts_mv or {}
    cols = {"time": t}
    for i, node in enumerate(c["powerup_nodes"]):
        base = 0.1 + 1.0 * (i % 11) / 11
        amp = 0.05 * ((i * 7) % 5) / 5
        d = drifts_mv.get(i, 0.0) * 1e-3
        cols[f"v({node})"] = base + amp * np.sin(2 * np.pi * t / p_out + i) + d * t / p_out
    return cols


def powerup_run(run_dir, drift_meas_mv=None, layout="single", **kw):
    cols = powerup_columns(**kw)
    write_wrdata(Path(run_dir) / "powerup.dat", cols, layout)
    d = kw.get("drifts_mv") or {}
    if drift_meas_mv is None:
        drift_meas_mv = max([abs(v) for v in d.values()] + [0.0])
    return {"run_dir": str(run_dir), "results": {"drift_meas_mv": float(drift_meas_mv),
                                                 "points": float(cols["time"].size)}}
