"""Figure arithmetic on bench waveforms and result points (numpy only). Every function raises
MeasureError when its input cannot give an answer; it never returns a default in place of one."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(*xs):
    out = []
    for x in xs:
        a = np.asarray(x, dtype=float)
        if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)):
            raise MeasureError("need finite 1-D arrays of at least 2 points")
        out.append(a)
    n = {a.size for a in out}
    if len(n) != 1:
        raise MeasureError("arrays differ in length")
    return out


def load_wrdata(path, columns):
    """Read an ngspice `wrdata` file written with wr_singlescale/wr_vecnames: a header line then
    rows of `x col1 col2 ...`. Returns {name: array} for x ('x') and the named columns."""
    try:
        with open(path) as fh:
            head = fh.readline().split()
            data = np.loadtxt(fh, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path}: expected {len(columns) + 1} columns, got shape {data.shape}")
    if len(head) != data.shape[1]:
        raise MeasureError(f"{path}: header {head} does not match {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    out = {"x": data[:, 0]}
    for i, name in enumerate(columns):
        out[name] = data[:, i + 1]
    return out


def largest(values):
    """The worst case of a figure with a max limit (e.g. settling of the up and down steps)."""
    vals = [float(v) for v in values]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise MeasureError("need finite values")
    return max(vals)


def smallest(values):
    """The worst case of a figure with a min limit (e.g. slew of the up and down steps)."""
    vals = [float(v) for v in values]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise MeasureError("need finite values")
    return min(vals)


# ------------------------------------------------------------------ gain and swing
def gain_at_zero(vin, vout, window=0.02):
    """Slope d(vout)/d(vin) at the vout = 0 crossing, by a straight-line fit over the points with
    |vout| <= window. Returns the gain in dB (of its magnitude)."""
    vin, vout = _arrays(vin, vout)
    sel = np.abs(vout) <= window
    if sel.sum() < 3:
        raise MeasureError("fewer than 3 points near vout = 0")
    slope = np.polyfit(vin[sel], vout[sel], 1)[0]
    if slope == 0:
        raise MeasureError("zero slope")
    return 20 * math.log10(abs(slope))


def _edge(v, g, limit):
    """Walk outward from the first point of (v, g) (ordered from v≈0 outward): the interpolated v
    where g first falls below limit; MeasureError if it never does (the swing is not bounded by the
    data, so it is not known)."""
    for k in range(1, len(v)):
        if g[k] < limit:
            f = (g[k - 1] - limit) / (g[k - 1] - g[k])
            return v[k - 1] + f * (v[k] - v[k - 1])
    raise MeasureError("the gain never falls below the limit inside the data")


def swing_from_points(vod, gain_db, drop_db=6.0):
    """Linear swing from incremental gain at output levels: the smaller of the positive and negative
    output level at which the gain has fallen drop_db below its value at the level nearest 0."""
    vod, gain_db = _arrays(vod, gain_db)
    order = np.argsort(vod)
    vod, gain_db = vod[order], gain_db[order]
    i0 = int(np.argmin(np.abs(vod)))
    if abs(vod[i0]) > 0.05:
        raise MeasureError("no point near zero output")
    limit = gain_db[i0] - drop_db
    pos = _edge(vod[i0:], gain_db[i0:], limit)
    neg = _edge(vod[i0::-1], gain_db[i0::-1], limit)
    if pos <= 0 or neg >= 0:
        raise MeasureError("swing edges on the wrong side of zero")
    return min(pos, -neg)


def swing_from_sweep(vin, vout, drop_db=6.0, smooth=5):
    """Linear swing from a DC transfer sweep: incremental gain by differences, then as above."""
    vin, vout = _arrays(vin, vout)
    g = np.gradient(vout, vin)
    if smooth > 1:
        g = np.convolve(g, np.ones(smooth) / smooth, mode="same")
    inner = slice(smooth, len(g) - smooth)
    g, vo = np.abs(g[inner]), vout[inner]
    if np.any(g <= 0):
        g = np.maximum(g, 1e-12)
    return swing_from_points(vo, 20 * np.log10(g), drop_db)


# ------------------------------------------------------------------ step response
def final_value(t, v, t_end, span):
    t, v = _arrays(t, v)
    sel = (t >= t_end - span) & (t <= t_end)
    if sel.sum() < 2:
        raise MeasureError("no points in the final-value window")
    return float(np.mean(v[sel]))


def settling_time(t, v, t_step, t_end, tol_frac, final_span):
    """Time from t_step until v stays within tol_frac of the step size around its final value
    (mean over final_span before t_end). Returns (settle_time, step_size)."""
    t, v = _arrays(t, v)
    v0 = float(np.interp(t_step, t, v))
    vf = final_value(t, v, t_end, final_span)
    step = vf - v0
    if step == 0:
        raise MeasureError("zero step")
    tol = tol_frac * abs(step)
    fin = (t >= t_end - final_span) & (t <= t_end)
    if np.ptp(v[fin]) > tol:
        raise MeasureError("still moving in the final-value window: not settled")
    sel = (t >= t_step) & (t <= t_end)
    ts, err = t[sel], np.abs(v[sel] - vf)
    out = np.nonzero(err > tol)[0]
    if len(out) == 0:
        return 0.0, step
    k = out[-1]
    if k + 1 >= len(ts):
        raise MeasureError("not settled before the end of the window")
    # interpolate the last crossing into the band
    e0, e1 = err[k], err[k + 1]
    f = (e0 - tol) / (e0 - e1) if e0 != e1 else 0.0
    return float(ts[k] + f * (ts[k + 1] - ts[k]) - t_step), step


def slew_rate(t, v, t_from, t_to, window):
    """Largest |dv/dt| over windows of the given length inside [t_from, t_to] (resampled)."""
    t, v = _arrays(t, v)
    if t_to - t_from <= 2 * window:
        raise MeasureError("window too short")
    n = int(round((t_to - t_from) / (window / 4))) + 1
    tu = np.linspace(t_from, t_to, n)
    vu = np.interp(tu, t, v)
    k = 4
    return float(np.max(np.abs(vu[k:] - vu[:-k])) / window)


def prony2(t, e, t_from, t_to, dt):
    """Two poles (1/s, complex allowed) of a response e(t) sampled on [t_from, t_to] at step dt:
    e[n+2] = c1 e[n+1] + c0 e[n] by least squares, poles = ln(roots)/dt."""
    t, e = _arrays(t, e)
    n = int(math.floor((t_to - t_from) / dt)) + 1
    if n < 8:
        raise MeasureError("too few samples for a two-pole fit")
    tu = t_from + dt * np.arange(n)
    eu = np.interp(tu, t, e)
    a = np.column_stack([eu[1:-1], eu[:-2]])
    b = eu[2:]
    (c1, c0), *_ = np.linalg.lstsq(a, b, rcond=None)
    z = np.roots([1.0, -c1, -c0])
    if np.any(np.abs(z) >= 1) or np.any(np.abs(z) == 0):
        raise MeasureError(f"unstable or degenerate fit: z = {z}")
    return np.log(z.astype(complex)) / dt


def loop_from_poles(s, beta):
    """From the two closed-loop poles of a two-pole loop beta*wu/(s(1+s/wp2)):
    wp2 = -(s1+s2), beta*wu = s1*s2/wp2. Returns (f_unity_hz, pm_unity_deg, pm_beta_deg) where
    f_unity is the crossover of the open loop at unity feedback, |wu/(jw(1+jw/wp2))| = 1."""
    s1, s2 = s
    wp2 = float(-(s1 + s2).real)
    prod = float((s1 * s2).real)
    if wp2 <= 0 or prod <= 0 or not 0 < beta <= 1:
        raise MeasureError("poles do not describe a stable two-pole loop")
    bwu = prod / wp2
    wu = bwu / beta

    def crossing(w_unity):
        x = (w_unity / wp2) ** 2
        return wp2 * math.sqrt((-1 + math.sqrt(1 + 4 * x)) / 2)

    def pm(w_unity):
        return 90.0 - math.degrees(math.atan(crossing(w_unity) / wp2))

    return crossing(wu) / (2 * math.pi), pm(wu), pm(bwu)


# ------------------------------------------------------------------ common mode
def max_abs_dev(t, v, ref, t_from, t_to):
    t, v = _arrays(t, v)
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 2:
        raise MeasureError("no points in the window")
    return float(np.max(np.abs(v[sel] - ref)))


def sample_at(t, v, times):
    t, v = _arrays(t, v)
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sample time outside the waveform")
    return np.interp(times, t, v)


def settle_of_samples(times, samples, tol):
    """First sample time after which every sample stays within tol of the last sample."""
    times, samples = _arrays(times, samples)
    final = samples[-1]
    out = np.nonzero(np.abs(samples - final) > tol)[0]
    if len(out) == 0:
        return float(times[0])
    k = out[-1]
    if k + 1 >= len(times) - 1:
        raise MeasureError("samples not settled before the last few")
    return float(times[k + 1])


