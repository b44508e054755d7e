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
    for name in head:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: the first line is data, not the header of names")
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


def smallest_of(named):
    """(name, value) of the lowest value of {name: value}: the worst case of a min limit over
    named cases (e.g. the two clock phases)."""
    vals = {k: float(v) for k, v in dict(named).items()}
    if not vals or not all(math.isfinite(v) for v in vals.values()):
        raise MeasureError("need finite values")
    k = min(vals, key=lambda n: vals[n])
    return k, vals[k]


def largest_of(named):
    """(name, value) of the highest value of {name: value}: the worst case of a max limit."""
    vals = {k: float(v) for k, v in dict(named).items()}
    if not vals or not all(math.isfinite(v) for v in vals.values()):
        raise MeasureError("need finite values")
    k = max(vals, key=lambda n: vals[n])
    return k, vals[k]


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


def tone_gains(t, vin, vout, tones_hz, t_from, t_to):
    """Complex gains vout/vin at each tone of a multi-tone transient, by a least-squares fit of a
    cosine and a sine per tone plus a quadratic drift over [t_from, t_to] (the window must hold a
    whole number of periods of every tone). MeasureError on a short window, a tone above the
    sampling's Nyquist rate, or an input tone too small to divide by."""
    t, vin, vout = _arrays(t, vin, vout)
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 4 * len(tones_hz) + 8:
        raise MeasureError("too few samples in the tone window")
    t, vin, vout = t[sel], vin[sel], vout[sel]
    span = t_to - t_from
    for f in tones_hz:
        cycles = span * f
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasureError(f"the window holds {cycles:.6g} periods of {f:g} Hz, not a whole number")
        if np.max(np.diff(t)) * f > 0.25:
            raise MeasureError(f"samples too sparse for {f:g} Hz")
    x = (t - t_from) / span
    cols = [np.ones_like(t), x, x * x]
    for f in tones_hz:
        cols += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    m = np.column_stack(cols)
    ci, *_ = np.linalg.lstsq(m, vin, rcond=None)
    co, *_ = np.linalg.lstsq(m, vout, rcond=None)
    out = []
    for k in range(len(tones_hz)):
        a_in = complex(ci[3 + 2 * k], -ci[4 + 2 * k])
        a_out = complex(co[3 + 2 * k], -co[4 + 2 * k])
        if abs(a_in) < 1e-12:
            raise MeasureError(f"no input tone at {tones_hz[k]:g} Hz")
        out.append(a_out / a_in)
    return np.array(out)


def gain_crossing(tones_hz, gains, level):
    """(f, phase margin in deg) where |gain| falls through level, interpolated between the two
    tones around it (log |gain| and the unwrapped phase, both linear in log f); the margin is
    180 deg plus the phase there. MeasureError when |gain| does not fall through level between
    two tones."""
    f = np.asarray(tones_hz, dtype=float)
    g = np.asarray(gains, dtype=complex)
    if f.size != g.size or f.size < 2 or np.any(np.diff(f) <= 0) or level <= 0:
        raise MeasureError("need rising tone frequencies, one gain each, and a positive level")
    mag = np.abs(g)
    ph = np.unwrap(np.angle(g))
    for k in range(f.size - 1):
        if mag[k] >= level > mag[k + 1]:
            w = (math.log(mag[k]) - math.log(level)) / (math.log(mag[k]) - math.log(mag[k + 1]))
            fx = math.exp(math.log(f[k]) + w * (math.log(f[k + 1]) - math.log(f[k])))
            return fx, 180.0 + math.degrees(ph[k] + w * (ph[k + 1] - ph[k]))
    raise MeasureError(f"|gain| does not fall through {level:g} between the tones "
                       f"({', '.join(f'{x:.3g}' for x in mag)})")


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




def held_at(what, value, target, tol):
    """A level a bench holds (e.g. an operating point's output common mode held by its DC loop):
    MeasureError unless |value - target| <= tol; a level outside it is a failed operating point,
    never a result."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (value, target, tol)) or tol < 0:
        raise MeasureError(f"{what}: not a finite level or tolerance: {value!r}, {target!r}, {tol!r}")
    if abs(value - target) > tol:
        raise MeasureError(f"{what} is {value:.6g} V, not within {tol:g} V of {target:g} V")
    return value


def band_entry_time(x, series, finals, band, never=None):
    """The x from which every series stays within +-band (a fraction) of its final value: the
    point after the last one outside the band of any series (x[0] when none is outside). A series
    outside its band at its last point gives `never` when given, else an error; so does a final
    value of 0 (no band)."""
    x = np.asarray(x, dtype=float)
    last = -1
    for y, f in zip(series, finals):
        y = np.asarray(y, dtype=float)
        if len(y) != len(x):
            raise MeasureError("a series and x differ in length")
        if not np.isfinite(f) or f == 0:
            raise MeasureError(f"final value {f!r}: no band")
        out = np.nonzero(np.abs(y / f - 1) > band)[0]
        if len(out) and out[-1] == len(x) - 1:
            if never is not None:
                return float(never)
            raise MeasureError("outside its band at the last point")
        if len(out):
            last = max(last, int(out[-1]))
    return float(x[last + 1]) if last >= 0 else float(x[0])


def compliance_edge(v, i, v_at, drop):
    """The highest voltage above v_at up to which the current i(v) stays at or above (1 - drop)
    times its value at v_at (linear interpolation); the sweep's end if it never drops."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not v[0] <= v_at <= v[-1]:
        raise MeasureError(f"{v_at:.4g} V outside the sweep [{v[0]:.4g}, {v[-1]:.4g}]")
    i_ref = float(np.interp(v_at, v, i))
    if not i_ref > 0:
        raise MeasureError(f"current at {v_at:.4g} V is {i_ref:.4g}: no compliance")
    lim = (1 - drop) * i_ref
    k0 = int(np.searchsorted(v, v_at))
    for k in range(max(k0, 1), len(v)):
        if i[k] < lim:
            if i[k - 1] < lim:
                return float(max(v[k - 1], v_at))
            f = (i[k - 1] - lim) / (i[k - 1] - i[k])
            return float(max(v[k - 1] + f * (v[k] - v[k - 1]), v_at))
    return float(v[-1])
