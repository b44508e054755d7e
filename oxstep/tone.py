"""Tone figures from a generator's output (numpy only): per-clock samples of the differential
output, their coherent spectrum (fundamental, harmonics, THD, SFDR), an independent least-squares
route to the harmonic amplitudes, the settling of the tone, the hold's images in the continuous
waveform and a text file of per-clock samples. Every function raises MeasureError when its input
cannot give an answer; none returns a default in place of one.

Conventions (all functions):
- A window holds `periods` whole output periods of N samples (N % periods == 0); bin m of its
  spectrum is at m / periods times f0, so harmonic k sits in bin k * periods.
- Amplitudes are single-sided peak amplitudes: a*cos(2*pi*m*n/N + phi) gives a in bin m for
  0 < m < N/2. Bin 0 gives |mean|. The Nyquist bin m = N/2 (N even) takes no factor 2 and shows
  |a*cos(phi)|: only the cosine part of a component at fs/2 is observable in the samples.
- dBc is 20*log10(amplitude / A1), A1 the fundamental's amplitude; an amplitude of exactly 0 gives
  -inf dBc (a component that is absent, never one that was not measured).
"""
import math
import re

import numpy as np

from oxstep.measure import MeasureError

# the continuous output's hold images relative to the fundamental (orders 16 -/+ 1 of fclk/16)
IMAGE_ORDERS = (15, 17)


def _finite_1d(x, what, min_len=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise MeasureError(f"{what}: need a 1-D array of at least {min_len} values, "
                           f"got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: non-finite values")
    return a


def _whole(value, what, minimum=1):
    """value as an int when it is a whole number >= minimum, else MeasureError."""
    try:
        f = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(f) or f != round(f) or f < minimum:
        raise MeasureError(f"{what}: {value!r} is not a whole number >= {minimum}")
    return int(round(f))


def _dbc(amp, a1):
    return 20 * math.log10(amp / a1) if amp > 0 else -math.inf


# ------------------------------------------------------------------ sampling
def samples_at(t, v, times):
    """v(t) at the given times by linear interpolation. MeasureError when t is not strictly
    increasing, any value is not finite, or a time lies outside [t[0], t[-1]]."""
    t = _finite_1d(t, "t", 2)
    v = _finite_1d(v, "v", 2)
    times = _finite_1d(times, "sample times", 1)
    if t.size != v.size:
        raise MeasureError(f"t and v differ in length ({t.size}, {v.size})")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times [{times.min():.9g}, {times.max():.9g}] s outside the "
                           f"waveform [{t[0]:.9g}, {t[-1]:.9g}] s")
    return np.interp(times, t, v)


def whole_periods(t_start, t_stop, f0, rel=1e-6):
    """The number of output periods in [t_start, t_stop]; MeasureError unless it is a whole number
    >= 1 (within rel of a period)."""
    n = (float(t_stop) - float(t_start)) * float(f0)
    if not math.isfinite(n) or round(n) < 1 or abs(n - round(n)) > rel:
        raise MeasureError(f"the span holds {n:.9g} output periods, not a whole number")
    return int(round(n))


def clock_times(t_first, fclk, f0, periods):
    """One sample time per clock over `periods` whole output periods: t_first + i/fclk for
    i = 0 .. periods*fclk/f0 - 1. MeasureError unless fclk/f0 is a whole number (within 1e-9)."""
    ratio = float(fclk) / float(f0)
    if not math.isfinite(ratio) or round(ratio) < 3 or abs(ratio - round(ratio)) > 1e-9 * ratio:
        raise MeasureError(f"fclk/f0 = {ratio:.9g} is not a whole number of clocks per period >= 3")
    n = _whole(periods, "periods") * int(round(ratio))
    return float(t_first) + np.arange(n) / float(fclk)


# ------------------------------------------------------------------ coherent spectrum
def _window(x, periods, min_periods):
    x = _finite_1d(x, "samples", 1)
    periods = _whole(periods, "periods")
    if periods < min_periods:
        raise MeasureError(f"{periods} periods, fewer than the {min_periods} asked for")
    if x.size % periods:
        raise MeasureError(f"{x.size} samples are not a whole number of samples per period "
                           f"over {periods} periods")
    spp = x.size // periods
    if spp < 3:
        raise MeasureError(f"{spp} samples per period: the fundamental is not below fs/2")
    return x, periods, spp


def coherent_spectrum(x, periods, min_periods=16):
    """Single-sided peak amplitudes of bins 0 .. N//2 of x, a window of `periods` whole output
    periods (N % periods == 0, at least 3 samples per period, periods >= min_periods). Bin m is at
    m/periods times f0. Bin 0 is |mean|; the Nyquist bin (N even) takes no factor 2."""
    x, periods, _ = _window(x, periods, min_periods)
    n = x.size
    amp = np.abs(np.fft.rfft(x)) / n
    amp[1:] *= 2
    if n % 2 == 0:
        amp[-1] /= 2
    return amp


def tone_figures(x, periods, harmonics=range(2, 9), min_periods=16):
    """Figures of a window of per-clock samples x over `periods` whole output periods:
    a1      the fundamental's peak amplitude (bin `periods`)
    h_dbc   {k: dBc} of each harmonic k (bin k*periods); a harmonic whose bin lies beyond fs/2 is
            missing from the spectrum and raises MeasureError; one exactly at fs/2 (k = 8 at 16
            samples per period) is taken from the Nyquist bin (its cosine part, see above)
    thd_db  10*log10(sum |H_k|^2 / |H_1|^2) over the harmonics asked for, Nyquist bin included
    sfdr_db fundamental over the largest other bin strictly between 0 and fs/2: DC (bin 0), the
            fundamental's bin and the Nyquist bin are excluded; every other bin counts,
            harmonic or not
    spur_bin, spur_dbc  that largest other bin and its level; nyquist_dbc the Nyquist bin's level
            (None for odd N), reported beside SFDR, not in it."""
    amp = coherent_spectrum(x, periods, min_periods)
    n = len(x)
    periods = _whole(periods, "periods")
    ks = [_whole(k, "harmonic", 2) for k in harmonics]
    if not ks:
        raise MeasureError("no harmonics asked for")
    a1 = float(amp[periods])
    if not a1 > 0:
        raise MeasureError("no fundamental")
    h = {}
    for k in ks:
        m = k * periods
        if 2 * m > n:
            raise MeasureError(f"harmonic {k} (bin {m}) lies beyond fs/2 (bin {n / 2:g}): missing")
        h[k] = float(amp[m])
    thd_sum = sum(a * a for a in h.values()) / (a1 * a1)
    top = (n - 1) // 2             # last bin strictly below fs/2
    others = [m for m in range(1, top + 1) if m != periods]
    if not others:
        raise MeasureError("no bin below fs/2 besides the fundamental")
    spur = max(others, key=lambda m: amp[m])
    return {
        "a1": a1,
        "h_dbc": {k: _dbc(a, a1) for k, a in h.items()},
        "h_amp": h,
        "thd_db": 10 * math.log10(thd_sum) if thd_sum > 0 else -math.inf,
        "sfdr_db": -_dbc(float(amp[spur]), a1),
        "spur_bin": int(spur),
        "spur_dbc": _dbc(float(amp[spur]), a1),
        "nyquist_dbc": _dbc(float(amp[n // 2]), a1) if n % 2 == 0 else None,
    }


# ------------------------------------------------------------------ least-squares route
def lsq_harmonics(x, periods, harmonics=range(1, 9), min_periods=16):
    """{k: peak amplitude} of each harmonic by a least-squares fit (no FFT) of DC plus a cosine and
    a sine at each harmonic frequency k*f0 to the samples. A harmonic exactly at fs/2 gets the
    cosine column only (its sine is zero at every sample), as the FFT's Nyquist bin; one beyond
    fs/2 aliases onto another column and raises MeasureError. On a coherent window the columns
    are orthogonal, so in exact arithmetic the fit equals the DFT's projection: the comparison
    with the FFT route catches scaling, bin and Nyquist errors in either route's code."""
    x, periods, spp = _window(x, periods, min_periods)
    ks = [_whole(k, "harmonic", 1) for k in harmonics]
    if not ks or len(set(ks)) != len(ks):
        raise MeasureError(f"harmonics {ks}: need distinct harmonics")
    cols, where = _periodic_columns(x.size, spp, ks)
    m = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(m, x, rcond=None)
    if rank != m.shape[1]:
        raise MeasureError(f"design matrix of rank {rank} < {m.shape[1]} columns")
    out = {}
    for k in ks:
        i = where[k]
        out[k] = float(math.hypot(coef[i], coef[i + 1]) if 2 * k < spp else abs(coef[i]))
    return out


def compare_routes(fft_amps, lsq_amps, a1, tol=0.10, floor_dbc=-80.0, quiet_dbc=-70.0):
    """Per-harmonic verdicts of two routes' amplitudes ({k: peak amplitude} each, same keys).
    A harmonic that the FFT puts at or above floor_dbc (relative to a1) is judged by
    |lsq/fft - 1| <= tol; one below floor_dbc is not judged by that rule but by the other route
    putting it below quiet_dbc. Returns {k: {fft_dbc, lsq_dbc, ratio, rule, ok}}; a disagreement
    is ok = False. MeasureError on missing or non-finite amplitudes."""
    a1 = float(a1)
    if not (math.isfinite(a1) and a1 > 0):
        raise MeasureError(f"fundamental amplitude {a1!r}")
    if not fft_amps or set(fft_amps) != set(lsq_amps):
        raise MeasureError(f"the routes give different harmonics: {sorted(fft_amps)} vs "
                           f"{sorted(lsq_amps)}")
    out = {}
    for k in sorted(fft_amps):
        f, q = float(fft_amps[k]), float(lsq_amps[k])
        if not (math.isfinite(f) and math.isfinite(q)) or f < 0 or q < 0:
            raise MeasureError(f"harmonic {k}: amplitudes {f!r}, {q!r}")
        fd, qd = _dbc(f, a1), _dbc(q, a1)
        if fd >= floor_dbc:
            ratio = q / f
            out[k] = {"fft_dbc": fd, "lsq_dbc": qd, "ratio": ratio,
                      "rule": f"within {tol:.0%}", "ok": abs(ratio - 1) <= tol}
        else:
            out[k] = {"fft_dbc": fd, "lsq_dbc": qd, "ratio": q / f if f > 0 else None,
                      "rule": f"below {floor_dbc:g} dBc: other route below {quiet_dbc:g} dBc",
                      "ok": qd < quiet_dbc}
    return out


# ------------------------------------------------------------------ periodic part beside a decaying pole pair
def _periodic_columns(n, spp, ks, offset=0):
    """DC, then cos and sin of each harmonic k (cos only at fs/2), at samples offset .. offset+n-1."""
    ph = 2 * np.pi * (np.arange(n) + offset) / spp
    cols, where = [np.ones(n)], {}
    for k in ks:
        if 2 * k > spp:
            raise MeasureError(f"harmonic {k} lies beyond fs/2 at {spp} samples per period")
        where[k] = len(cols)
        cols.append(np.cos(k * ph))
        if 2 * k < spp:
            cols.append(np.sin(k * ph))
    return cols, where


def _pole_columns(n, r, theta):
    m = np.arange(n)
    env = r ** m
    return [env * np.cos(theta * m), env * np.sin(theta * m)]


def fit_with_pole_pair(x, samples_per_period, r0, theta0, harmonics=range(1, 9), refine=40):
    """Least-squares fit (no FFT) of DC plus harmonics 1..8 of f0 = fs/samples_per_period AND a
    decaying pole pair r**m (p cos(theta m) + q sin(theta m)), m = 0 .. len(x)-1, to the samples x:
    a window that need not hold whole periods and may start before the tone has settled. The
    pole pair (r, theta) is found by a fixed, deterministic search around (r0, theta0) (the
    design's pole radius per clock and angle): `refine` rounds of a 9 x 9 grid, each round
    narrowing around the best point; for each (r, theta) the rest is linear.
    Returns {amps: {k: steady-state peak amplitude}, r, theta, transient: (p, q) at m = 0,
    residual_rms, cond}. MeasureError on a window too short for the model or a singular fit."""
    x = _finite_1d(x, "samples", 1)
    spp = _whole(samples_per_period, "samples per period", 3)
    ks = [_whole(k, "harmonic", 1) for k in harmonics]
    if not ks or len(set(ks)) != len(ks):
        raise MeasureError(f"harmonics {ks}: need distinct harmonics")
    r0, theta0 = float(r0), float(theta0)
    if not (0 < r0 < 1 and 0 < theta0 < math.pi):
        raise MeasureError(f"pole guess r0 {r0!r}, theta0 {theta0!r}: need 0 < r0 < 1, 0 < theta0 < pi")
    base, where = _periodic_columns(x.size, spp, ks)
    if x.size < 2 * (len(base) + 2):
        raise MeasureError(f"{x.size} samples for {len(base) + 2} columns: too short to fit")

    def solve(r, th):
        m = np.column_stack(base + _pole_columns(x.size, r, th))
        coef, _, rank, sv = np.linalg.lstsq(m, x, rcond=None)
        if rank != m.shape[1]:
            return None
        res = x - m @ coef
        return float(res @ res), coef, float(sv[0] / sv[-1])

    # the search: r in (0, 1) on a log-distance scale from 1, theta around theta0
    u0 = math.log(1 - r0)
    best = None
    du, dth = 1.5, 0.25 * theta0
    cu, cth = u0, theta0
    for _ in range(int(refine)):
        for i in range(9):
            for j in range(9):
                u = cu + du * (i - 4) / 4
                th = cth + dth * (j - 4) / 4
                r = 1 - math.exp(u)
                if not (0 < r < 1 and 0 < th < math.pi):
                    continue
                got = solve(r, th)
                if got is not None and (best is None or got[0] < best[0]):
                    best = (got[0], got[1], got[2], u, th)
        if best is None:
            raise MeasureError("no (r, theta) of the search gives a full-rank fit")
        cu, cth = best[3], best[4]
        du, dth = du / 2, dth / 2
    sse, coef, cond, u, th = best
    out = {}
    for k in ks:
        i = where[k]
        out[k] = float(math.hypot(coef[i], coef[i + 1]) if 2 * k < spp else abs(coef[i]))
    npar = len(base) + 2
    return {"amps": out, "r": 1 - math.exp(u), "theta": th,
            "transient": (float(coef[-2]), float(coef[-1])),
            "periodic": [float(v) for v in coef[:-2]], "harmonics": ks, "spp": spp,
            "residual_rms": math.sqrt(sse / max(1, x.size - npar)), "cond": cond}


def fit_model(fit, m):
    """The fitted model (periodic part plus the pole pair) at sample indices m, counted from the
    fit window's first sample (they may lie beyond the window)."""
    m = np.asarray(m, dtype=float)
    ph = 2 * np.pi * m / fit["spp"]
    coef = fit["periodic"]
    y = np.full(m.shape, coef[0])
    i = 1
    for k in fit["harmonics"]:
        y = y + coef[i] * np.cos(k * ph)
        i += 1
        if 2 * k < fit["spp"]:
            y = y + coef[i] * np.sin(k * ph)
            i += 1
    r, th = fit["r"], fit["theta"]
    p, q = fit["transient"]
    return y + (r ** m) * (p * np.cos(th * m) + q * np.sin(th * m))


def transient_leakage(fit, start, n_window, periods, harmonics=range(2, 9)):
    """{k: peak amplitude} that the fitted pole pair, continued from its fit window's first sample
    to the window [start, start + n_window), puts into the coherent spectrum's bin k*periods: how
    far the window's harmonic bins are from the steady state (the FFT's leakage of the residual
    transient)."""
    n = _whole(n_window, "window samples")
    periods = _whole(periods, "periods")
    start = _whole(start, "start", 0)
    r, th = fit["r"], fit["theta"]
    p, q = fit["transient"]
    m = np.arange(start, start + n)
    d = (r ** m) * (p * np.cos(th * m) + q * np.sin(th * m))
    amp = np.abs(np.fft.rfft(d)) / n
    amp[1:] *= 2
    if n % 2 == 0:
        amp[-1] /= 2
    out = {}
    for k in harmonics:
        b = _whole(k, "harmonic", 1) * periods
        if 2 * b > n:
            raise MeasureError(f"harmonic {k} (bin {b}) beyond fs/2")
        out[k] = float(amp[b])
    return out


# ------------------------------------------------------------------ settling
def settled_envelope(x_all, samples_per_period, start_index, a1):
    """Largest |x[n] - x[n - samples_per_period]| / a1 over n = start_index .. end: how far the
    samples are from repeating period to period (the caller judges it against a resolution)."""
    x = _finite_1d(x_all, "samples", 2)
    spp = _whole(samples_per_period, "samples per period", 1)
    start = _whole(start_index, "start index", 0)
    a1 = float(a1)
    if not (math.isfinite(a1) and a1 > 0):
        raise MeasureError(f"fundamental amplitude {a1!r}")
    if start < spp:
        raise MeasureError(f"start index {start} has no sample one period ({spp}) before it")
    if start >= x.size:
        raise MeasureError(f"start index {start} beyond the {x.size} samples")
    n = np.arange(start, x.size)
    return float(np.max(np.abs(x[n] - x[n - spp])) / a1)


def clocks_to_resolution(r, resolution):
    """Clocks n after which a decay r**n (r the pole radius per clock) has fallen to the
    resolution: n = ceil(ln(resolution) / ln(r))."""
    r, res = float(r), float(resolution)
    if not (0 < r < 1 and 0 < res < 1):
        raise MeasureError(f"need 0 < r < 1 and 0 < resolution < 1, got {r!r}, {res!r}")
    return int(math.ceil(math.log(res) / math.log(r)))


# ------------------------------------------------------------------ hold images
def images(t, v, f0, t_start, periods, orders=IMAGE_ORDERS, samples_per_period=16,
           points_per_clock=64, min_periods=1):
    """The continuous waveform v(t) resampled uniformly (linear interpolation) at
    points_per_clock points per clock over exactly `periods` output periods from t_start (end
    excluded), then its coherent spectrum: {"a1": fundamental amplitude, order: dBc} for each
    image order (order*f0). MeasureError when the data do not cover the span or an order lies
    beyond the resampling's fs/2."""
    periods = _whole(periods, "periods")
    ppc = _whole(points_per_clock, "points per clock", 2)
    spp = _whole(samples_per_period, "samples per period", 3)
    f0 = float(f0)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"f0 {f0!r}")
    n = periods * spp * ppc
    tu = float(t_start) + np.arange(n) / (n / periods * f0)
    vu = samples_at(t, v, tu)
    if float(t_start) + periods / f0 > float(np.asarray(t, dtype=float)[-1]):
        raise MeasureError("the waveform ends before the last of the periods")
    amp = coherent_spectrum(vu, periods, min_periods)
    a1 = float(amp[periods])
    if not a1 > 0:
        raise MeasureError("no fundamental")
    out = {"a1": a1}
    for k in orders:
        k = _whole(k, "image order", 2)
        if 2 * k * periods >= n:
            raise MeasureError(f"order {k} not below fs/2 at {spp * ppc} points per period")
        out[k] = _dbc(float(amp[k * periods]), a1)
    return out


def ideal_hold_images(orders=IMAGE_ORDERS, samples_per_period=16):
    """{order: dBc} of an ideal zero-order hold's images: 20*log10(|sinc(order/spp) / sinc(1/spp)|),
    sinc(u) = sin(pi u)/(pi u); -23.52 dB and -24.61 dB for orders 15 and 17 at 16 per period."""
    spp = _whole(samples_per_period, "samples per period", 3)

    def sinc(u):
        return math.sin(math.pi * u) / (math.pi * u)
    out = {}
    for k in orders:
        k = _whole(k, "image order", 2)
        if k % spp == 0:
            raise MeasureError(f"order {k} is a multiple of {spp}: the hold has a zero there")
        out[k] = 20 * math.log10(abs(sinc(k / spp) / sinc(1 / spp)))
    return out


# ------------------------------------------------------------------ sample files
_HEAD = "# oxstep samples n={n} columns={cols}"
_NUMBER_RE = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NONFINITE_RE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
_HEAD_RE = re.compile(r"# oxstep samples n=(\d+) columns=([A-Za-z_][\w()]*(?:,[A-Za-z_][\w()]*)*)$")


def write_sample_file(path, columns, fmt="%.12e"):
    """Write {name: array} (equal lengths, finite) as a header line declaring the count and the
    column names, then one sample per line."""
    names = list(columns)
    arrays = [_finite_1d(columns[c], c, 1) for c in names]
    if not names or len({a.size for a in arrays}) != 1:
        raise MeasureError("need at least one column, all of one length")
    for c in names:
        if not re.fullmatch(r"[A-Za-z_][\w()]*", c):
            raise MeasureError(f"column name {c!r}")
    n = arrays[0].size
    lines = [_HEAD.format(n=n, cols=",".join(names))]
    for i in range(n):
        lines.append(" ".join(fmt % a[i] for a in arrays))
    with open(path, "w", newline="\n") as fh:
        fh.write("\n".join(lines) + "\n")


def read_sample_file(path):
    """{name: array} from a file written by write_sample_file. MeasureError on a missing or
    garbled header, a line that does not hold one number per column, a non-finite value, or a
    count of lines other than the header declares (a truncated file among them)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    m = _HEAD_RE.match(lines[0]) if lines else None
    if not m:
        raise MeasureError(f"{path}: no sample-file header")
    n, names = int(m.group(1)), m.group(2).split(",")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    rows = lines[1:]
    if len(rows) != n:
        raise MeasureError(f"{path}: {len(rows)} sample lines, the header declares {n}")
    data = np.empty((n, len(names)))
    for i, line in enumerate(rows):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{i + 2}: {len(fields)} fields, expected {len(names)}")
        for j, f in enumerate(fields):
            if _NONFINITE_RE.fullmatch(f):
                raise MeasureError(f"{path}:{i + 2}: non-finite value {f!r}")
            if not _NUMBER_RE.fullmatch(f):
                raise MeasureError(f"{path}:{i + 2}: not a number: {line!r}")
            data[i, j] = float(f)
    return {c: data[:, j].copy() for j, c in enumerate(names)}
