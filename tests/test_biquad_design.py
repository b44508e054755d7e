"""B3's design code (blocks/biquad/filter_design.py, blocks/biquad/sizing.py) against routes of its
own: a time-domain run of the circuit's difference equations written here, numpy polynomial roots,
a bilinear transform done by mapping poles, FFTs of simulated sequences, Parseval sums, a periodic
steady state solved by linear algebra, a search of whole-cell counts. No ngspice. Each design gate
(ratios, gains, poles, scaling, k0, periodicity, noise, matching, weight rounding, counts, cells,
F1, device list) has a case past it that must fail; the agreement tolerances between the code and
the routes here have none."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

REPO = Path(__file__).resolve().parent.parent
BIQUAD = REPO / "blocks" / "biquad"

# Practical Design of Analog Sinewave Generators, section 3.3.2 A, Table 3.10
TABLE_3_10 = {"CA": 5.194, "CB": 12.749, "CC": 1.0, "CD": 2.574, "CF": 1.014, "CJ": 2.0}
TABLE_TOL = 0.01
STEPS = 16
PERIODS = 16
SETTLE = 3200                 # clocks; the pole radius is about 0.9625, so r^3200 is about 1e-53


@pytest.fixture(scope="module")
def sz():
    spec = importlib.util.spec_from_file_location("biquad_sizing_t", BIQUAD / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def fd(sz):
    return sz.fd


@pytest.fixture(scope="module")
def drawn(sz):
    """(realised ratios, realised branch weights, unit capacitor, capacitors, devices)."""
    r, w = sz.realised_ratios()
    return r, w, sz.unit_capacitor(), sz.capacitors(), sz.devices()


@pytest.fixture(scope="module")
def counts(sz):
    """The design's whole-cell counts per side (unit_counts)."""
    return dict(sz.unit_counts())


@pytest.fixture(scope="module")
def cell(sz):
    """The drawn unit cell (array_unit)."""
    return sz.array_unit()


def fresh_sizing(**planted):
    """A fresh copy of sizing.py (its caches empty) with the named module values planted."""
    spec = importlib.util.spec_from_file_location("biquad_sizing_fresh", BIQUAD / "sizing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for k, v in planted.items():
        assert hasattr(mod, k), k
        setattr(mod, k, v)
    return mod


# ---------------------------------------------------------------------------------------------
# the circuit's difference equations, written here (per side, both integrators in phase 2):
#   v1(n) = v1(n-1) + (CA/CD) v2(n-1) + q1(n)/CD
#   v2(n) = (CB v2(n-1) - CC v1(n) + q2(n)) / (CB + CF)
# q1, q2: charges (unit capacitor x 1 V) into integrator 1 and 2; columns are independent runs.

def run_fl(caps, q1, q2=None, state=(0.0, 0.0)):
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    q1 = np.asarray(q1, dtype=float)
    q2 = np.zeros_like(q1) if q2 is None else np.asarray(q2, dtype=float)
    v1 = np.full(q1.shape[1:], float(state[0]))
    v2 = np.full(q1.shape[1:], float(state[1]))
    o1, o2 = np.empty_like(q1), np.empty_like(q1)
    for n in range(q1.shape[0]):
        v1 = v1 + (A / D) * v2 + q1[n] / D
        v2 = (B * v2 - C * v1 + q2[n]) / (B + F)
        o1[n], o2[n] = v1, v2
    return o1, o2


def step_sequence(weights, clocks, vref=1.0, swap=2.0):
    """Charge into integrator 1 per clock: swap * sign * C_jk * Vref, k and sign of the 16-step
    sine written here (|sin(2 pi n/16)| = sin(k pi/8)). weights: {k: C_jk}, k = 1..4."""
    out = np.empty(clocks)
    for n in range(clocks):
        m = n % STEPS
        k = min(m % 8, 8 - m % 8)
        sg = 1.0 if m < 8 else -1.0
        out[n] = swap * sg * (weights[k] if k else 0.0) * vref
    return out


def coherent_gain(caps, ms, n_fft, settle=2000, where=1, cj=None):
    """Complex V2/u (and V1/u) at f = m/n_fft for each m, from a run of the difference equations with
    u(n) = cos(2 pi m n/n_fft) fed as a charge CJ u(n) into integrator 1 (where=1), or, for eq.
    (3.10)'s response, as -CJ u(n-1) into integrator 2 (where=2: V2/q2 = CD (1 - z^-1)/Den);
    the last n_fft samples, FFT bin m."""
    cj = caps["CJ"] if cj is None else cj
    ms = np.asarray(ms)
    n = np.arange(settle + n_fft)[:, None]
    u = np.cos(2 * np.pi * ms[None, :] * n / n_fft)
    if where == 1:
        v1, v2 = run_fl(caps, cj * u)
    else:
        up = np.vstack([np.zeros((1, len(ms))), u[:-1]])
        v1, v2 = run_fl(caps, np.zeros_like(u), -cj * up)
    cols = np.arange(len(ms))
    U = np.fft.fft(u[-n_fft:], axis=0)[ms, cols]
    return (np.fft.fft(v2[-n_fft:], axis=0)[ms, cols] / U,
            np.fft.fft(v1[-n_fft:], axis=0)[ms, cols] / U)


def thd_db(y, periods=PERIODS):
    """THD over harmonics 2..8 of the last `periods` 16-sample periods (amplitudes; the Nyquist
    bin's amplitude is |X|/N)."""
    n = periods * STEPS
    x = np.abs(np.fft.rfft(np.asarray(y)[-n:])) * 2 / n
    x[-1] /= 2
    if not x[periods] > 1e-9 * np.max(x):
        raise ValueError("no fundamental")
    return 10 * math.log10(sum(x[periods * h] ** 2 for h in range(2, 9)) / x[periods] ** 2)


def den_coeffs(caps):
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    return np.array([D * (B + F), -(2 * D * B + D * F - A * C), D * B])


def cmim_ff(w, l):
    """Kit model, typical: 1.5 fF/um2 of area plus 0.04 fF/um of perimeter."""
    return 1.5 * w * l + 0.04 * 2 * (w + l)


# ---------------------------------------------------------------------------------------------
# 1. Known answer: Table 3.10

def table_misses(ratios, tol=TABLE_TOL):
    """Names whose ratio is missing or not within tol (relative) of Table 3.10."""
    out = []
    for name, want in TABLE_3_10.items():
        got = ratios.get(name)
        if got is None or not math.isfinite(got) or abs(got / want - 1) > tol:
            out.append(name)
    return out


def test_table_3_10_known_answer(sz, fd):
    assert sz.THESIS_TABLE_3_10 == TABLE_3_10
    r = fd.fl_lowpass_ratios(1 / 16, 5, 6.0)
    assert table_misses(r) == []
    assert set(r) == set(TABLE_3_10)


@pytest.mark.parametrize("f_ratio,q,gain_db", [
    (1 / 16, 5.2, 6.0), (1 / 16, 4.8, 6.0),          # Q 4 % high / low
    (1 / 15, 5.0, 6.0), (1 / 17, 5.0, 6.0),          # f0/fclk one step off
    (1 / 16, 5.0, 6.2), (1 / 16, 5.0, 5.8)])         # gain at f0 0.2 dB off
def test_table_gate_fails_a_wrong_design(fd, f_ratio, q, gain_db):
    assert table_misses(fd.fl_lowpass_ratios(f_ratio, q, gain_db)) != []


@pytest.mark.parametrize("name", ["CA", "CB", "CD", "CF"])
@pytest.mark.parametrize("factor,passes", [(1.0099, True), (1.0101, False),
                                           (0.9901, True), (0.9899, False)])
def test_table_gate_just_inside_and_past_each_side(name, factor, passes):
    r = dict(TABLE_3_10)
    r[name] *= factor
    assert (table_misses(r) == []) is passes


def test_table_gate_fails_on_missing_or_garbled_ratio():
    r = dict(TABLE_3_10)
    del r["CF"]
    assert table_misses(r) == ["CF"]
    r = dict(TABLE_3_10, CB=float("nan"))
    assert table_misses(r) == ["CB"]


# ---------------------------------------------------------------------------------------------
# 2. The output node V2 for the Table 3.10 ratios

def output_gate_misses(fd, caps):
    """Which of DC gain -8.29 dB (0.01 dB), peak +6.07 dB (0.02 dB), peak at fclk/16 (2 %) fail
    for V2/u = t_out(caps)."""
    out = []
    dc_db = 20 * math.log10(abs(complex(fd.t_out(caps, 0.0))))
    if abs(dc_db + 8.29) > 0.01:
        out.append("dc")
    f = np.linspace(0.5 / 16, 1.5 / 16, 200001)
    g = 20 * np.log10(np.abs(fd.t_out(caps, f)))
    i = int(np.argmax(g))
    if abs(g[i] - 6.07) > 0.02:
        out.append("peak")
    if abs(f[i] * 16 - 1) > 0.02:
        out.append("peak_f")
    return out


def test_output_dc_gain_and_peak_from_the_code(fd):
    dc_db = 20 * math.log10(abs(complex(fd.t_out(TABLE_3_10, 0.0))))
    assert dc_db == pytest.approx(20 * math.log10(2 / 5.194), abs=1e-9)     # CJ/CA
    assert output_gate_misses(fd, TABLE_3_10) == []
    # eq. (3.10) as printed: no DC gain
    assert abs(complex(fd.t_bandpass_310(TABLE_3_10, 0.0))) < 1e-12


def test_output_gates_fail_past_their_limits(fd):
    """The design's own ratios (0.3 % to 0.8 % from Table 3.10): DC -8.32 dB and peak +6.04 dB,
    both past; a pole pair at fclk/15: the peak frequency past."""
    assert output_gate_misses(fd, fd.fl_lowpass_ratios(1 / 16, 5, 6.0)) == ["dc", "peak"]
    assert "peak_f" in output_gate_misses(fd, fd.fl_lowpass_ratios(1 / 15, 5, 6.0))
    assert output_gate_misses(fd, dict(TABLE_3_10, CA=5.194 * 1.002)) == ["dc"]


def test_output_gain_by_simulation_matches_t_out(fd):
    """Coherent sine runs of the difference equations at DC, near DC, below, at, above f0 and
    far above; complex gain within 1e-9 of t_out; DC = -CJ/CA."""
    n_fft = 1024
    ms = [0, 1, 16, 48, 60, 63, 64, 65, 68, 128, 256, 511]
    sim, _ = coherent_gain(TABLE_3_10, ms, n_fft)
    want = fd.t_out(TABLE_3_10, np.array(ms) / n_fft)
    assert np.max(np.abs(sim / want - 1)) < 1e-9
    # the 1e-9 gate tells Table 3.10 from the design's own ratios
    other = fd.t_out(fd.fl_lowpass_ratios(1 / 16, 5, 6.0), np.array(ms) / n_fft)
    assert np.max(np.abs(sim / other - 1)) > 1e-3
    assert sim[0].real == pytest.approx(-2 / 5.194, rel=1e-9)
    assert abs(sim[0].imag) < 1e-12


def test_output_peak_by_simulation(fd):
    """The peak of the simulated gain on a 1/4096 grid around f0: +6.07 dB within 0.02 dB, at
    fclk/16 within 2 %."""
    n_fft = 4096
    ms = list(range(240, 273))
    sim, _ = coherent_gain(TABLE_3_10, ms, n_fft, settle=1500)
    g = 20 * np.log10(np.abs(sim))
    i = int(np.argmax(g))
    assert g[i] == pytest.approx(6.07, abs=0.02)
    assert abs(ms[i] / n_fft * 16 - 1) < 0.02
    assert 0 < i < len(ms) - 1                      # a maximum inside the grid, not at its edge


def test_eq_310_as_printed_is_the_bandpass_into_integrator_2(fd):
    """Eq. (3.10) is the response of V2 to a charge -CJ u(n-1) into the CB/CF integrator
    (V2/q2 = CD (1 - z^-1)/Den): simulated, it matches t_bandpass_310 and has no DC gain."""
    n_fft = 1024
    ms = [0, 16, 64, 128]
    sim, _ = coherent_gain(TABLE_3_10, ms, n_fft, where=2)
    want = fd.t_bandpass_310(TABLE_3_10, np.array(ms) / n_fft)
    assert abs(sim[0]) < 1e-12
    assert np.max(np.abs(sim[1:] / want[1:] - 1)) < 1e-9


# ---------------------------------------------------------------------------------------------
# 3. Poles

def pole_angle_miss(caps, q, f_ratio=1 / 16):
    roots = np.roots(den_coeffs(caps))
    want = 2 * np.pi * f_ratio * math.sqrt(1 - 1 / (4 * q * q))
    return float(np.max(np.abs(np.abs(np.angle(roots)) / want - 1)))


def test_den_roots_radius_and_angle(sz, fd):
    _, scaled, _ = sz.ratios()
    for caps in (fd.fl_lowpass_ratios(1 / 16, 5, 6.0), scaled, TABLE_3_10):
        roots = np.roots(den_coeffs(caps))
        assert np.iscomplexobj(roots) and abs(roots[0].imag) > 0.1
        assert np.allclose(np.abs(roots), fd.pole_radius(caps), rtol=1e-12, atol=0)
        assert pole_angle_miss(caps, 5.0) < 0.01
    # the radius gate tells Table 3.10's poles from the design's
    roots = np.roots(den_coeffs(TABLE_3_10))
    r_design = fd.pole_radius(fd.fl_lowpass_ratios(1 / 16, 5, 6.0))
    assert not np.allclose(np.abs(roots), r_design, rtol=1e-6, atol=0)


def test_pole_angle_gate_fails_for_a_wrong_f0(fd):
    assert pole_angle_miss(fd.fl_lowpass_ratios(1 / 15, 5, 6.0), 5.0) > 0.01
    assert pole_angle_miss(fd.fl_lowpass_ratios(1 / 17, 5, 6.0), 5.0) > 0.01


@pytest.mark.parametrize("f_ratio,q", [(1 / 16, 5.0), (1 / 8, 0.8), (0.02, 20.0), (0.3, 2.0)])
def test_bilinear_poles_against_mapped_poles(fd, f_ratio, q):
    """Poles of s^2 + (W/Q) s + W^2 (W = 2 tan(pi f0/fclk)) mapped by z = (2 + s)/(2 - s)."""
    w = 2 * math.tan(math.pi * f_ratio)
    s = w * complex(-1 / (2 * q), math.sqrt(1 - 1 / (4 * q * q)))
    zp = [(2 + s) / (2 - s), (2 + s.conjugate()) / (2 - s.conjugate())]
    poly = np.poly(zp).real
    b1, b0 = fd.bilinear_poles(f_ratio, q)
    assert poly[0] == pytest.approx(1.0)
    assert b1 == pytest.approx(poly[1], abs=1e-12)
    assert b0 == pytest.approx(poly[2], abs=1e-12)
    # and the designed ratios put Den(z)'s poles there
    den = den_coeffs(fd.fl_lowpass_ratios(f_ratio, q, 6.0))
    assert np.allclose(den / den[0], poly, rtol=0, atol=1e-12)


# ---------------------------------------------------------------------------------------------
# 4. Dynamic-range scaling

def test_dynamic_range_scaling(sz, fd):
    base = fd.fl_lowpass_ratios(1 / 16, 5, 6.0)
    scaled, k = fd.dynamic_range_scale(base, 1 / 16)
    b2, s2, k2 = sz.ratios()
    assert b2 == base and s2 == scaled and k2 == k
    ms = [0, 16, 64, 100, 256]
    g2b, g1b = coherent_gain(base, ms, 1024)
    g2s, g1s = coherent_gain(scaled, ms, 1024)
    i0 = ms.index(64)
    assert abs(abs(g1s[i0]) / abs(g2s[i0]) - 1) < 1e-9          # |V1| = |V2| at f0, simulated
    assert abs(abs(g1b[i0]) / abs(g2b[i0]) / k - 1) < 1e-9       # k = |V1/V2| before scaling
    assert abs(k - 1) > 0.1                                      # so the check above can fail
    assert np.max(np.abs(g2s / g2b - 1)) < 1e-9                  # V2/u unchanged
    f = np.linspace(0, 0.5, 1001)
    assert np.max(np.abs(fd.t_out(scaled, f) / fd.t_out(base, f) - 1)) < 1e-12
    assert abs(abs(complex(fd.t_v1(scaled, 1 / 16) / fd.t_out(scaled, 1 / 16))) - 1) < 1e-9


# ---------------------------------------------------------------------------------------------
# 5. k0 and R1's Vref

FILTER = ("CA", "CB", "CC", "CD", "CF")


def count_caps(counts):
    """The difference equations' capacitors and step weights in cells, from whole-cell counts
    {CA .. CF, CJ1 .. CJ4} (the equations are the same in any unit; CJ is CJ4's count)."""
    caps = {k: float(counts[k]) for k in FILTER}
    caps["CJ"] = float(counts["CJ4"])
    return caps, {k: float(counts[f"CJ{k}"]) for k in range(1, 5)}


def fundamental_per_vref(caps, weights, swap=2.0):
    q = step_sequence(weights, SETTLE + PERIODS * STEPS, 1.0, swap)
    _, v2 = run_fl(caps, q[:, None])
    x = np.fft.fft(v2[-PERIODS * STEPS:, 0])
    return abs(x[PERIODS]) * 2 / (PERIODS * STEPS), v2[:, 0]


def ideal_weights(scaled):
    return {k: scaled["CJ"] * math.sin(k * math.pi / 8) for k in range(1, 5)}


def sequence_fundamental(weights):
    """Sum over one period of the step sequence times sin(2 pi n/16), written out: k = 1, 2, 3
    each four times, k = 4 twice (|sin(2 pi n/16)| = sin(k pi/8))."""
    s = {k: math.sin(k * math.pi / 8) for k in range(1, 5)}
    return 4 * sum(weights[k] * s[k] for k in (1, 2, 3)) + 2 * weights[4] * s[4]


def test_k0_is_the_simulated_fundamental_per_volt_of_the_counts(sz, fd, drawn, counts):
    """R2's k0: the fundamental per volt of Vref of the equations run here with the design's
    whole-cell counts (filter counts and rounded step weights, unit_counts). k0 of the ideal
    design (scaled ratios, weights sin(k pi/8)) is 1.1 % higher and k0 of the counts' filter
    with unrounded weights 0.34 % higher: the 1e-6 gate tells all three apart. The drawn cells
    (no fault) give drawn_k0 = k0."""
    caps, w = count_caps(counts)
    k0_sim, v2 = fundamental_per_vref(caps, w)
    assert abs(sz.k0() / k0_sim - 1) < 1e-6
    # design_ratios are the counts over m = CJ4 / 2 cells per reference unit
    m = counts["CJ4"] / 2
    r, wr = sz.design_ratios()
    assert r == pytest.approx({**{k: counts[k] / m for k in FILTER}, "CJ": 2.0}, rel=1e-12)
    assert wr == pytest.approx({k: counts[f"CJ{k}"] / m for k in range(1, 5)}, rel=1e-12)
    # ideal-ratio k0 and the counts' filter with ideal weights: both past the 1e-6 gate
    _, scaled, _ = sz.ratios()
    k0_ideal, _ = fundamental_per_vref(scaled, ideal_weights(scaled))
    assert abs(k0_ideal / k0_sim - 1) > 1e-3
    assert k0_ideal / k0_sim - 1 == pytest.approx(0.0110, abs=5e-4)
    k0_unrounded, _ = fundamental_per_vref(caps, ideal_weights(caps))
    assert abs(k0_unrounded / k0_sim - 1) > 1e-3
    # and swap factor 1 from 2
    assert abs(fundamental_per_vref(caps, w, swap=1.0)[0] / sz.k0() - 1) > 0.4
    # the drawn cells as they are
    rd, wd, *_ = drawn
    k0_drawn_sim, v2d = fundamental_per_vref(rd, wd)
    assert abs(sz.drawn_k0() / k0_drawn_sim - 1) < 1e-6
    assert abs(k0_drawn_sim / k0_sim - 1) < 1e-9
    # fd.simulate runs the same equations
    assert np.max(np.abs(fd.simulate(rd, {0: 0.0, **wd}, 1.0, len(v2d), 2.0) - v2d)) < 1e-12


def test_k0_and_vref_do_not_follow_the_drawn_cells(sz, monkeypatch, counts):
    """A drawn capacitor off its count (F1's CJ2 at twice its cells, CF 4 % large) moves drawn_k0,
    never k0 or the Vref settings: the amplitude check then sees the drawing's error. The move is
    the equations' here: for CJ2 doubled it is CJ2's share of the rounded step sequence's
    fundamental, 4 n2 sin(pi/4) / (4 (n1 s1 + n2 s2 + n3 s3) + 2 n4) = 25.80 % (the ideal
    weights' share is 25 %, past the 1e-6 gate)."""
    k0, vrefs = sz.k0(), sz.vref_settings_v()
    caps, w = count_caps(counts)
    k0_sim, _ = fundamental_per_vref(caps, w)
    share2 = 4 * w[2] * math.sin(math.pi / 4) / sequence_fundamental(w)
    assert share2 == pytest.approx(0.2580, abs=5e-5)
    assert abs(share2 - 0.25) > 1e-3
    real = sz.capacitors
    for name, factor in (("CJ2", 2.0), ("CF", 1.04)):
        c2, w2 = dict(caps), dict(w)
        if name in c2:
            c2[name] *= factor
        else:
            w2[int(name[2:])] *= factor
        moves = fundamental_per_vref(c2, w2)[0] / k0_sim - 1

        def drawn_off(name=name, factor=factor):
            caps_ = real()
            caps_[name] = dict(caps_[name], realised=caps_[name]["realised"] * factor)
            return caps_
        monkeypatch.setattr(sz, "capacitors", drawn_off)
        assert sz.k0() == k0 and sz.vref_settings_v() == vrefs
        assert sz.drawn_k0() / sz.k0() - 1 == pytest.approx(moves, abs=1e-6)
        if name == "CJ2":
            assert moves == pytest.approx(share2, abs=1e-9)
        else:
            assert moves == pytest.approx(-0.0385, abs=0.003)
        monkeypatch.setattr(sz, "capacitors", real)


def test_vref_settings_span_a_quarter_to_r1s_level(sz):
    v = sz.vref_settings_v()
    assert len(v) == 4 and v == tuple(sorted(v))
    assert v[-1] * sz.k0() == pytest.approx(0.4, rel=1e-12)
    assert v[0] * sz.k0() == pytest.approx(0.1, rel=1e-12)


def test_r1_vref_is_04_over_k0(sz):
    assert sz.VOUT_PK_DIFF == 0.4                     # specification, R1
    for form in ("short", "full"):
        ctx = sz.bench_context(form)
        k0 = sz.k0()
        assert ctx["k0"] == pytest.approx(k0, rel=1e-12)
        assert ctx["vref"] == pytest.approx(0.4 / k0, rel=1e-12)
        assert ctx["refp"] - ctx["refn"] == pytest.approx(ctx["vref"], rel=1e-12)


def test_r1_level_by_simulation(sz, drawn, counts):
    """At R1's Vref the counts' equations (and the drawn cells, no fault) give 0.4 V within 1e-6;
    the ideal design's ratios and weights would give 0.4 V times 1.011 (past it)."""
    vref = sz.bench_context()["vref"]
    k0_sim, _ = fundamental_per_vref(*count_caps(counts))
    assert k0_sim * vref == pytest.approx(0.4, rel=1e-6)
    r, w, *_ = drawn
    assert fundamental_per_vref(r, w)[0] * vref == pytest.approx(0.4, rel=1e-6)
    _, scaled, _ = sz.ratios()
    assert fundamental_per_vref(scaled, ideal_weights(scaled))[0] * vref != pytest.approx(0.4, rel=1e-3)


# ---------------------------------------------------------------------------------------------
# 6. Steady-state initial condition

def periodic_state(caps, weights, vref):
    """State after step 15 of the periodic steady state, by linear algebra: x(n) = P x(n-1) +
    b q(n) composed over 16 steps, x = (I - M)^-1 c."""
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    P = np.array([[1.0, A / D], [-C / (B + F), (B - C * A / D) / (B + F)]])
    b = np.array([1 / D, -C / (D * (B + F))])
    q = step_sequence(weights, STEPS, vref)
    M, c = np.eye(2), np.zeros(2)
    for n in range(STEPS):
        M, c = P @ M, P @ c + b * q[n]
    return np.linalg.solve(np.eye(2) - M, c)


def not_periodic_by(caps, weights, vref, state):
    q = step_sequence(weights, 2 * STEPS, vref)
    v1, v2 = run_fl(caps, q[:, None], state=state)
    return max(np.max(np.abs(v1[:STEPS] - v1[STEPS:])), np.max(np.abs(v2[:STEPS] - v2[STEPS:])))


def test_ideal_steady_state_ic_is_periodic_from_the_start(sz, drawn):
    r, w, *_ = drawn
    vref = 0.4 / sz.k0()
    ic = sz.steady_state_ic(gain_db=None)
    assert not_periodic_by(r, w, vref, ic) < 1e-9
    assert np.allclose(ic, periodic_state(r, w, vref), rtol=0, atol=1e-9)
    # the 1e-9 gate fails for a start from zero and for the state one step early (after step 14)
    assert not_periodic_by(r, w, vref, (0.0, 0.0)) > 1e-3
    q = step_sequence(w, STEPS, vref)
    v1, v2 = run_fl(r, q[:, None], state=ic)
    assert not_periodic_by(r, w, vref, (v1[14, 0], v2[14, 0])) > 1e-3


def finite_gain_state(caps, weights, vref, a, cp):
    """Periodic state after step 15 with OTA gain a and parasitic cp (unit capacitors) at each
    virtual ground, written here from charge conservation at the virtual ground (voltage -V/a):
    phase 2 of integrator 1 keeps CD's and cp's charge and takes CA's (V2 sampled in phase 1) and
    the branch's; integrator 2 keeps CB's and cp's and takes CC's and CF's (both reset in phase 1).
    Each step is linear in (v1, v2): composed over 16 steps and solved for the fixed point."""
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    e = 1.0 / a
    lv = [(min(n % 8, 8 - n % 8), 1.0 if n < 8 else -1.0) for n in range(STEPS)]
    M, c = np.eye(2), np.zeros(2)
    for k, sg in lv:
        cj = weights[k] if k else 0.0
        d1 = D * (1 + e) + (cp + A + cj) * e
        row1 = np.array([(D * (1 + e) + cp * e) / d1, A / d1])
        c1 = 2.0 * sg * cj * vref / d1
        d2 = (B + F) * (1 + e) + (cp + C) * e
        # v2(n) = ((B (1 + e) + cp e) v2' - C v1(n)) / d2
        row2 = np.array([-C * row1[0] / d2, ((B * (1 + e) + cp * e) - C * row1[1]) / d2])
        P = np.vstack([row1, row2])
        b = np.array([c1, -C * c1 / d2])
        M, c = P @ M, P @ c + b
    return np.linalg.solve(np.eye(2) - M, c)


def test_listed_initial_conditions_are_the_finite_gain_steady_state(sz, drawn):
    """The bench's start: the periodic state of the equations with the OTA's gain and the
    virtual ground's parasitic, within 1e-9 of this file's own derivation; and about 1 % below
    the ideal state in amplitude (the steady state the schematic reached)."""
    r, w, u, *_ = drawn
    vref = 0.4 / sz.k0()
    a = 10 ** (sz.IC_OTA_GAIN_DB / 20)
    cp = sz.IC_VG_PARASITIC_FF / u["cu_ff"]
    ic = sz.steady_state_ic()
    assert np.allclose(ic, finite_gain_state(r, w, vref, a, cp), rtol=0, atol=1e-9)
    ideal = sz.steady_state_ic(gain_db=None)
    assert not np.allclose(ic, ideal, rtol=0, atol=1e-4)
    # the gain and the parasitic each count: a gain 6 dB off or no parasitic moves the state
    assert not np.allclose(ic, finite_gain_state(r, w, vref, a / 2, cp), rtol=0, atol=1e-5)
    assert not np.allclose(ic, finite_gain_state(r, w, vref, a, 0.0), rtol=0, atol=1e-7)
    ctx = sz.bench_context("short")
    assert ctx["ic"]["outp"] - ctx["ic"]["outn"] == pytest.approx(ic[1], abs=1e-9)
    assert ctx["ic"]["v1p"] - ctx["ic"]["v1n"] == pytest.approx(ic[0], abs=1e-9)


# ---------------------------------------------------------------------------------------------
# 7. Reference unit and the drawn cell: kT/C budget and matching

def my_noise_bin_dbc(caps, cu_ff, a1=0.4, temp_c=27.0):
    """kT/C noise in one bin of a 256-point FFT against a fundamental of a1 (peak): noise gains
    by Parseval from V2/q1 = -CC/Den and V2/q2 = CD (1 - z^-1)/Den; 2 kT C per switched capacitor
    per clock (CJ at its mean branch, CA into integrator 1; CC, CF into integrator 2); two sides."""
    n = 1 << 16
    z = np.exp(2j * np.pi * np.arange(n) / n)
    d = np.polyval(den_coeffs(caps)[::-1], 1 / z)
    g1 = float(np.mean(np.abs(caps["CC"] / d) ** 2))
    g2 = float(np.mean(np.abs(caps["CD"] * (1 - 1 / z) / d) ** 2))
    mean_branch = float(np.mean(np.abs(np.sin(2 * np.pi * np.arange(STEPS) / STEPS))))
    c1 = caps["CJ"] * mean_branch + caps["CA"]
    c2 = caps["CC"] + caps["CF"]
    kt = 1.380649e-23 * (273.15 + temp_c)
    var = 2 * 2 * kt * (c1 * g1 + c2 * g2) / (cu_ff * 1e-15)
    bins = PERIODS * STEPS
    return 10 * math.log10(4 * var / (bins * a1 * a1)), (g1, g2)


def test_unit_capacitor_meets_noise_budget_one_step_smaller_does_not(sz, drawn):
    """The reference unit (ratio 1 of the scaled ratios): the smallest square on the 0.05 um
    step whose kT/C noise per bin meets the budget."""
    _, caps, _ = sz.ratios()
    u = drawn[2]
    side, step = u["side_um"], sz.UNIT_SIDE_STEP_UM
    assert sz.TEMP_C == 27
    assert abs(side / step - round(side / step)) < 1e-9
    assert u["cu_ff"] == pytest.approx(cmim_ff(side, side), rel=1e-12)
    vref = sz.vref_for(caps)
    assert 2 * abs(complex(sz.fd.t_out(caps, 1 / 16))) * vref == pytest.approx(0.4, rel=1e-12)
    mine, gains = my_noise_bin_dbc(caps, cmim_ff(side, side))
    assert np.allclose(sz.noise_gains(caps), gains, rtol=1e-9, atol=0)
    assert sz.noise_bin_dbc(caps, u["cu_ff"], vref) == pytest.approx(mine, abs=1e-6)
    assert mine <= sz.NOISE_BIN_MAX_DBC
    smaller = round(side - step, 3)
    mine_s, _ = my_noise_bin_dbc(caps, cmim_ff(smaller, smaller))
    assert mine_s > sz.NOISE_BIN_MAX_DBC
    assert sz.noise_bin_dbc(caps, cmim_ff(smaller, smaller), vref) > sz.NOISE_BIN_MAX_DBC


GRID = 0.005


def nearest_grid_side(target_ff):
    """The square side on the 5 nm grid whose kit-model capacitance is nearest target_ff (the
    quadratic solved here, then the grid points around it compared)."""
    s0 = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * target_ff)) / 3.0
    cands = [round((round(s0 / GRID) + i) * GRID, 3) for i in range(-3, 4)]
    return min(cands, key=lambda s: abs(cmim_ff(s, s) - target_ff))


def my_cell_side(ref_cu_ff, counts, budget=-80.0):
    """The drawn cell by the rule of section 3: nearest the reference unit / m on the grid, then
    one grid step larger while the kT/C noise of the counts misses the budget (R1's 0.4 V; the
    equations in cells, so the cell is the noise's unit)."""
    caps, _ = count_caps(counts)
    m = counts["CJ4"] / 2
    side = nearest_grid_side(ref_cu_ff / m)
    while my_noise_bin_dbc(caps, cmim_ff(side, side))[0] > budget:
        side = round(side + GRID, 3)
    return side


def test_array_cell_is_the_nearest_to_the_reference_unit_and_meets_kt_c(sz, drawn, counts, cell):
    """The drawn cell: 3.04 um, the grid side nearest the reference unit (78.91 fF) / m (5.5),
    14.3476 fF. Its noise with the counts, computed here against R1's 0.4 V fundamental:
    -80.090 dBc per bin, within the -80 dBc budget, so it is not grown; one grid step smaller
    (3.035 um) at the same counts reads -80.076 dBc, also within the budget (the rule takes the
    nearest side, not the smallest that meets the budget: the growth is held by the next test)."""
    m = counts["CJ4"] / 2
    target = drawn[2]["cu_ff"] / m
    assert cell["target_ff"] == pytest.approx(target, rel=1e-12)
    side = nearest_grid_side(target)
    assert cell["side_um"] == side == 3.04
    assert cell["c_ff"] == pytest.approx(cmim_ff(side, side), rel=1e-12)
    caps, _ = count_caps(counts)
    mine, _ = my_noise_bin_dbc(caps, cmim_ff(side, side))
    assert cell["noise_bin_dbc"] == pytest.approx(mine, abs=1e-6)
    assert mine <= sz.NOISE_BIN_MAX_DBC
    assert mine == pytest.approx(-80.090, abs=0.001)
    # against the fundamental of the unrounded weights (0.34 % high) the figure would be 0.029 dB
    # lower: the 1e-6 agreement tells the two apart
    a1_wrong = 0.4 * sz.fd.ideal_k0(caps) / sz.k0()
    assert abs(my_noise_bin_dbc(caps, cmim_ff(side, side), a1=a1_wrong)[0] - mine) > 0.02
    smaller = round(side - GRID, 3)
    mine_s, _ = my_noise_bin_dbc(caps, cmim_ff(smaller, smaller))
    assert mine < mine_s <= sz.NOISE_BIN_MAX_DBC
    assert my_cell_side(drawn[2]["cu_ff"], counts) == side


@pytest.mark.parametrize("planted_side", [2.9, 2.95])
def test_array_cell_grows_until_the_kt_c_budget_holds(counts, planted_side):
    """A reference unit planted smaller (a square of 2.9 or 2.95 um times m cells) puts the nearest
    cell below the budget: sizing grows it to the side computed here, which meets the budget
    while one grid step smaller misses it (the gate just past each side)."""
    mod = fresh_sizing()
    m = counts["CJ4"] / 2
    ref = cmim_ff(planted_side, planted_side) * m
    mod.unit_capacitor = lambda: {"side_um": planted_side, "cu_ff": ref}
    got = mod.array_unit()
    caps, _ = count_caps(counts)
    start = nearest_grid_side(ref / m)
    assert my_noise_bin_dbc(caps, cmim_ff(start, start))[0] > mod.NOISE_BIN_MAX_DBC
    side = my_cell_side(ref, counts)
    assert got["side_um"] == side > start
    assert my_noise_bin_dbc(caps, cmim_ff(side, side))[0] <= mod.NOISE_BIN_MAX_DBC
    smaller = round(side - GRID, 3)
    assert my_noise_bin_dbc(caps, cmim_ff(smaller, smaller))[0] > mod.NOISE_BIN_MAX_DBC
    assert got["noise_bin_dbc"] == pytest.approx(
        my_noise_bin_dbc(caps, cmim_ff(side, side))[0], abs=1e-6)


def my_mismatch_thd_db(sz, caps, unit_area_um2, vref):
    """The same draws as sizing's (seed, order: per draw, k = 1..4), all draws in one vectorised
    run of the difference equations here, THD by the FFT here, 99.9th percentile."""
    rng = np.random.default_rng(sz.MATCH_SEED)
    nominal = {k: caps["CJ"] * math.sin(k * math.pi / 8) for k in range(1, 5)}
    draws = []
    for _ in range(sz.MATCH_DRAWS):
        ww = {}
        for k, c in nominal.items():
            sigma = sz.CMIM_MISMATCH_PCT_UM / 100 / math.sqrt(c * unit_area_um2)
            ww[k] = c * (1 + sigma * rng.standard_normal())
        draws.append(ww)
    r = float(np.abs(np.roots(den_coeffs(caps))[0]))
    clocks = math.ceil(math.log(1e-6) / math.log(r)) + PERIODS * STEPS
    q = np.stack([step_sequence(ww, clocks, vref) for ww in draws], axis=1)
    _, v2 = run_fl(caps, q)
    return float(np.percentile([thd_db(v2[:, i]) for i in range(v2.shape[1])], 99.9))


def test_array_cell_matching(sz, counts, cell):
    """The mismatch THD of the drawn array (cell side^2 times m um2 per reference unit, the
    design's ratios): sizing's figure against this file's draws, -86.9 dB within the -70 dB
    budget. Just past the budget on either side: the area where the draws here reach -70 dB
    (scaled from the drawn one as 10 dB per decade), 2 % larger passes, 2 % smaller fails."""
    r, _ = sz.design_ratios()
    m = counts["CJ4"] / 2
    area = cell["side_um"] ** 2 * m
    vref = 0.4 / sz.k0()
    mine = my_mismatch_thd_db(sz, r, area, vref)
    assert cell["mismatch_thd_db"] == pytest.approx(mine, abs=1e-6)
    assert mine <= sz.MATCH_THD_MAX_DB
    assert mine == pytest.approx(-86.87, abs=0.01)
    edge = area * 10 ** ((mine - sz.MATCH_THD_MAX_DB) / 10)
    for factor, passes in ((1.02, True), (0.98, False)):
        got = my_mismatch_thd_db(sz, r, edge * factor, vref)
        assert sz.mismatch_thd_db(r, edge * factor, vref) == pytest.approx(got, abs=1e-6)
        assert (got <= sz.MATCH_THD_MAX_DB) is passes, (factor, got)
        assert abs(got - sz.MATCH_THD_MAX_DB) < 0.2


# ---------------------------------------------------------------------------------------------
# 8. Whole-cell counts and the capacitor cells

def pole_of(caps):
    """(radius, angle) of Den(z)'s upper pole by numpy's roots."""
    z = max(np.roots(den_coeffs(caps)), key=lambda x: x.imag)
    return float(abs(z)), float(np.angle(z))


def my_filter_counts(scaled, n4, reach=2):
    """Whole-cell CA .. CF within `reach` of the scaled ratios times m = n4/2 (floor - reach to
    ceil + reach, at least 1), the one whose pole pair is nearest the scaled ratios' (angle error
    over the angle plus radius error over 1 - radius), then nearest the ratios (sum of relative
    deviations). The poles of every candidate by the quadratic's formula (complex pairs only),
    the chosen one's by numpy's roots. Returns (counts, its pole error, the plain rounding's
    counts, their pole error)."""
    import itertools
    m = n4 / 2
    want = {k: scaled[k] * m for k in FILTER}
    rd, ad = pole_of(scaled)
    axes = [np.arange(max(1, math.floor(want[k]) - reach), math.ceil(want[k]) + reach + 1)
            for k in FILTER]
    g = np.array(list(itertools.product(*axes)), dtype=float)
    A, B, C, D, F = g.T
    a2, a1, a0 = D * (B + F), -(2 * D * B + D * F - A * C), D * B
    disc = 4 * a2 * a0 - a1 * a1
    ang = np.arctan2(np.sqrt(np.clip(disc, 0, None)), -a1)
    err = np.where(disc > 0, np.abs(ang - ad) / ad + np.abs(np.sqrt(a0 / a2) - rd) / (1 - rd),
                   np.inf)
    dev = sum(np.abs(g[:, i] - want[k]) / want[k] for i, k in enumerate(FILTER))
    best = np.lexsort((dev, np.round(err, 9)))[0]
    out = {k: int(v) for k, v in zip(FILTER, g[best])}

    def pole_err(c):
        r, a = pole_of({**c, "CJ": float(n4)})
        return abs(a - ad) / ad + abs(r - rd) / (1 - rd)
    assert pole_err(out) == pytest.approx(float(err[best]), abs=1e-9)
    plain = {k: int(round(want[k])) for k in FILTER}
    return out, pole_err(out), plain, pole_err(plain)


def my_weight_counts(n4):
    return {k: int(round(n4 * math.sin(k * math.pi / 8))) for k in range(1, 5)}


def my_rounding_thd(scaled, n4):
    """THD of the tone with the counts at scale n4 (this file's search, equations and FFT)."""
    filt, *_ = my_filter_counts(scaled, n4)
    counts = {**filt, **{f"CJ{k}": v for k, v in my_weight_counts(n4).items()}}
    caps, w = count_caps(counts)
    _, v2 = run_fl(caps, step_sequence(w, SETTLE + PERIODS * STEPS, 0.1)[:, None])
    return thd_db(v2[:, 0]), counts


@pytest.fixture(scope="module")
def rounding(sz):
    """{n4: (THD, counts)} for n4 = 2 .. 13, computed here."""
    _, scaled, _ = sz.ratios()
    return {n4: my_rounding_thd(scaled, n4) for n4 in range(2, 14)}


def test_n4_is_the_smallest_meeting_the_weight_rounding_budget(sz, counts, rounding):
    """N4 = 11 cells: the rounding THD computed here is -73.47 dB, within the -70 dB budget; every
    smaller count misses it (N4 = 10 by 0.24 dB, -69.76 dB). The counts are the ones found here;
    sizing's own THD figure agrees within 1e-6 dB."""
    assert sz.WEIGHT_ROUNDING_MAX_DBC == -70.0
    n4 = counts["CJ4"]
    assert n4 == 11
    thd, mine = rounding[n4]
    assert thd <= sz.WEIGHT_ROUNDING_MAX_DBC and thd == pytest.approx(-73.47, abs=0.01)
    assert counts == mine
    for n in range(2, n4):
        assert rounding[n][0] > sz.WEIGHT_ROUNDING_MAX_DBC, n
    assert rounding[10][0] == pytest.approx(-69.76, abs=0.01)
    for n in (10, 11, 12):
        assert sz.weight_rounding_thd_db(n) == pytest.approx(rounding[n][0], abs=1e-6)


@pytest.mark.parametrize("offset,want", [(+0.005, 10), (-0.005, 11)])
def test_weight_rounding_gate_just_past_each_side(sz, rounding, offset, want):
    """The budget planted 0.005 dB above N4 = 10's THD admits 10; 0.005 dB below, 11."""
    mod = fresh_sizing(WEIGHT_ROUNDING_MAX_DBC=rounding[10][0] + offset)
    assert mod.unit_counts() == rounding[want][1]


def test_n4_search_takes_the_smallest_not_the_best(sz, rounding):
    """Budget planted at -74 dB: 13 is the smallest count within it (computed here), and the
    search stops there; with -70 dB both 11 and 13 meet it and 11 is taken. A budget no count
    in N4_RANGE meets fails the sizing."""
    mod = fresh_sizing(WEIGHT_ROUNDING_MAX_DBC=-74.0)
    smallest = min(n for n, (t, _) in rounding.items() if t <= -74.0)
    assert smallest == 13
    assert mod.unit_counts() == rounding[13][1]
    assert rounding[13][0] < rounding[11][0] <= -70.0
    assert sz.unit_counts()["CJ4"] == 11
    with pytest.raises(Exception) as e:
        fresh_sizing(WEIGHT_ROUNDING_MAX_DBC=-200.0).unit_counts()
    assert type(e.value).__name__ == "SizingError"


def test_step_weight_counts_are_n4_sin(counts):
    n4 = counts["CJ4"]
    assert {k: counts[f"CJ{k}"] for k in range(1, 5)} == my_weight_counts(n4) == \
        {1: 4, 2: 8, 3: 10, 4: 11}


def test_filter_counts_within_reach_and_nearest_the_pole_pair(sz, counts, rounding):
    """CA .. CF = 28, 73, 31, 75, 6: within 2 of the scaled ratios times m = 5.5, the nearest pole
    pair (error 0.031) in that reach by this file's search; the plain rounding (29, 71, 29, 75, 6)
    is farther (0.061). A count planted outside the reach is caught."""
    _, scaled, _ = sz.ratios()
    assert sz.FILTER_COUNT_REACH == 2
    n4 = counts["CJ4"]
    mine, err, plain, err_plain = my_filter_counts(scaled, n4)
    assert {k: counts[k] for k in FILTER} == mine == {"CA": 28, "CB": 73, "CC": 31, "CD": 75,
                                                      "CF": 6}
    assert err < err_plain
    assert (err, err_plain) == pytest.approx((0.0311, 0.0612), abs=5e-4)

    def outside(c):
        return [k for k in FILTER if not (math.floor(scaled[k] * n4 / 2) - 2 <= c[k]
                                         <= math.ceil(scaled[k] * n4 / 2) + 2)]
    assert outside(counts) == []
    assert outside(dict(counts, CB=math.ceil(scaled["CB"] * n4 / 2) + 3)) == ["CB"]
    assert outside(dict(counts, CF=math.floor(scaled["CF"] * n4 / 2) - 3)) == ["CF"]
    # the code's pole figures are this file's roots of the counts
    r, a = pole_of(count_caps(counts)[0])
    assert sz.fd.pole_radius(sz.design_ratios()[0]) == pytest.approx(r, abs=1e-12)
    assert sz.fd.pole_angle(sz.design_ratios()[0]) == pytest.approx(a, abs=1e-12)


def cells_by_group(devices):
    """{(capacitor, side): [device, ...]} of the cmim devices named <cap><P|N>_<i>, the dummies
    (CDUM_<i>) under ("CDUM", "")."""
    out = {}
    for d in devices:
        if d["kind"] != "cmim":
            continue
        stem = d["name"].rsplit("_", 1)[0]
        key = ("CDUM", "") if stem == "CDUM" else (stem[:-1], stem[-1])
        out.setdefault(key, []).append(d)
    return out


def cell_misses(devices, counts, side, n_dummy, dummy_net="vss"):
    """What is wrong with the array as listed: a cmim device not a side x side square, a
    capacitor of one side whose cell count is not its count (or missing), cells of one capacitor
    on different nets, a dummy count not n_dummy, a dummy with a plate off dummy_net."""
    out = []
    cells = cells_by_group(devices)
    for d in devices:
        if d["kind"] == "cmim" and (d["w_um"], d["l_um"]) != (side, side):
            out.append(("size", d["name"]))
    for name, n in counts.items():
        for s in "PN":
            cl = cells.get((name, s), [])
            if len(cl) != n:
                out.append((name, s))
            elif len({tuple(sorted(d["nets"].items())) for d in cl}) != 1:
                out.append(("nets", name, s))
    dummies = cells.get(("CDUM", ""), [])
    if len(dummies) != n_dummy:
        out.append(("dummies", len(dummies)))
    for d in dummies:
        if d["nets"] != {"top": dummy_net, "bot": dummy_net}:
            out.append(("dummy_nets", d["name"]))
    extra = set(cells) - {(n, s) for n in counts for s in "PN"} - {("CDUM", "")}
    return out + sorted(("extra",) + k for k in extra)


def plan_places(plan):
    from collections import Counter
    return Counter(x for row in plan["grid"] for x in row)


def test_capacitor_cells_are_whole_counts_of_one_cell(sz, drawn, counts, cell):
    """Every cmim device is the 3.04 um cell; each capacitor has its count of cells on each side
    (p and n alike); the dummies are the plan's (146: its ring and fillers, counted here from the
    plan's grid), both plates on vss; the plan holds each group's count. Each capacitor's entry:
    count x the kit model's cell, count x side^2, realised = count / m."""
    devs, caps = drawn[4], drawn[3]
    side = cell["side_um"]
    plan = sz.array_plan()
    places = plan_places(plan)
    n_dummy = places["*ring"] + places["*fill"]
    assert n_dummy == plan["n_dummy"] == sz.array_dummies() == 146
    assert plan["R"] * plan["C"] == 2 * sum(counts.values()) + n_dummy
    for name, n in counts.items():
        assert places[f"{name}P"] == places[f"{name}N"] == n
    assert cell_misses(devs, counts, side, n_dummy) == []
    assert sz.ARRAY_DUMMY_NET == "vss"
    m = counts["CJ4"] / 2
    assert set(caps) == set(counts)
    for name, n in counts.items():
        c = caps[name]
        assert c["count"] == n and c["cells"] == [side] * n
        assert c["c_ff"] == pytest.approx(n * cmim_ff(side, side), rel=1e-12)
        assert c["area_um2"] == pytest.approx(n * side * side, rel=1e-12)
        assert c["realised"] == pytest.approx(n / m, rel=1e-12)
    r, w = sz.realised_ratios()
    assert (r, w) == sz.design_ratios()


def test_cell_checks_fail_on_garbled_lists(sz, drawn, counts, cell):
    devs = drawn[4]
    side = cell["side_um"]
    n_dummy = sz.array_dummies()
    i_cd = next(i for i, d in enumerate(devs) if d["name"].startswith("CDN_"))
    bigger = list(devs)
    bigger[i_cd] = dict(devs[i_cd], l_um=round(side + GRID, 3))
    assert cell_misses(bigger, counts, side, n_dummy) == [("size", devs[i_cd]["name"])]
    short = devs[:i_cd] + devs[i_cd + 1:]
    assert cell_misses(short, counts, side, n_dummy) == [("CD", "N")]
    no_ca = [d for d in devs if not d["name"].startswith("CAP_")]
    assert cell_misses(no_ca, counts, side, n_dummy) == [("CA", "P")]
    i_dum = next(i for i, d in enumerate(devs) if d["name"].startswith("CDUM_"))
    live = list(devs)
    live[i_dum] = dict(devs[i_dum], nets={"top": "g1p", "bot": "vss"})
    assert cell_misses(live, counts, side, n_dummy) == [("dummy_nets", devs[i_dum]["name"])]
    fewer = devs[:i_dum] + devs[i_dum + 1:]
    assert cell_misses(fewer, counts, side, n_dummy) == [("dummies", n_dummy - 1)]
    # a count off by one, in either direction, against the list as drawn
    assert cell_misses(devs, dict(counts, CJ1=counts["CJ1"] + 1), side, n_dummy) == \
        [("CJ1", "P"), ("CJ1", "N")]
    assert cell_misses(devs, dict(counts, CJ1=counts["CJ1"] - 1), side, n_dummy) == \
        [("CJ1", "P"), ("CJ1", "N")]
    stray = list(devs)
    stray[i_cd] = dict(devs[i_cd], nets={"top": "g1p", "bot": "vss"})
    assert ("nets", "CD", "N") in cell_misses(stray, counts, side, n_dummy)


def cell_rule_misses(devices, min_side=1.14, grid=0.005):
    out = []
    for d in devices:
        if d["kind"] != "cmim":
            continue
        for x in (d["w_um"], d["l_um"]):
            if x < min_side - 1e-9 or abs(x / grid - round(x / grid)) > 1e-6:
                out.append(d["name"])
    return out


def test_capacitor_cells_obey_mim_a_and_grid(drawn):
    devs = drawn[4]
    assert sum(d["kind"] == "cmim" for d in devs) > 0
    assert cell_rule_misses(devs) == []
    planted = [dict(devs[0], kind="cmim", name="X1", w_um=1.135, l_um=5.0),
               dict(devs[0], kind="cmim", name="X2", w_um=5.0, l_um=5.0025)]
    assert cell_rule_misses(planted) == ["X1", "X2"]
    assert cell_rule_misses([dict(planted[0], w_um=1.14)]) == []


# ---------------------------------------------------------------------------------------------
# 9. F1 in the model

def test_f1_doubled_branch_misses_r1_in_the_ideal_circuit(sz, fd, counts):
    """One branch's cells doubled (F1 doubles CJ2's: its patch in tests/cases/faults/biquad), the
    counts' equations, swap 2, harmonics 2..8 of 16 periods after 3200 clocks: THD as computed
    here at commit d4aabd1's counts: k = 1: -46.48 dB, k = 2: -43.73 dB, k = 3: -47.15 dB,
    k = 4: -44.11 dB; all above R1's -50 dB. The counts undoubled: the weight rounding's
    -73.47 dB."""
    caps, w = count_caps(counts)
    recorded = {1: -46.48, 2: -43.73, 3: -47.15, 4: -44.11}
    clocks = SETTLE + PERIODS * STEPS
    q = np.stack([step_sequence({**w, k: 2 * w[k]}, clocks) for k in range(1, 5)]
                 + [step_sequence(w, clocks)], axis=1)
    _, v2 = run_fl(caps, q)
    thd = {k: thd_db(v2[:, k - 1]) for k in range(1, 5)}
    for k in range(1, 5):
        assert thd[k] > -50.0
        assert thd[k] == pytest.approx(recorded[k], abs=0.01)
        assert sz.thd_of(v2[:, k - 1]) == pytest.approx(thd[k], abs=1e-9)
    assert thd_db(v2[:, 4]) == pytest.approx(-73.47, abs=0.01)
    assert thd_db(v2[:, 4]) == pytest.approx(sz.weight_rounding_thd_db(counts["CJ4"]), abs=1e-6)


# ---------------------------------------------------------------------------------------------
# 10. The device list

def unused_pins(devices, pins):
    used = set()
    for d in devices:
        used.update(d["nets"].values())
    return [p for p in pins if p not in used]


def ota_pin_misses(devices, ota_pins):
    out = []
    for d in devices:
        if d["kind"] == "block" and d.get("block") == "ota":
            if d["pins"] != ota_pins or list(d["nets"]) != ota_pins:
                out.append(d["name"])
    return out


def duplicate_names(devices):
    seen, dup = set(), []
    for d in devices:
        if d["name"] in seen:
            dup.append(d["name"])
        seen.add(d["name"])
    return dup


@pytest.fixture(scope="module")
def pins():
    b3 = yaml.safe_load((BIQUAD / "block.yaml").read_text())["pins"]
    ota = yaml.safe_load((REPO / "blocks" / "ota" / "block.yaml").read_text())["pins"]
    return b3, ota


def test_device_list(drawn, pins):
    devs = drawn[4]
    b3, ota = pins
    assert len(b3) == 16 and len(ota) == 13
    assert unused_pins(devs, b3) == []
    otas = [d for d in devs if d["kind"] == "block"]
    assert sorted(d["name"] for d in otas) == ["OTA1", "OTA2"]
    assert all(d["block"] == "ota" for d in otas)
    assert ota_pin_misses(devs, ota) == []
    assert duplicate_names(devs) == []


def test_device_list_checks_fail_on_garbled_lists(sz, drawn, pins):
    devs = drawn[4]
    b3, ota = pins
    assert unused_pins([d for d in devs if "seqclk" not in d["nets"].values()], b3) == ["seqclk"]
    swapped = list(ota)
    swapped[0], swapped[1] = swapped[1], swapped[0]
    bad = [dict(d, nets={p: d["nets"][p] for p in swapped}) if d["name"] == "OTA2" else d
           for d in devs]
    assert ota_pin_misses(bad, ota) == ["OTA2"]
    assert ota_pin_misses(devs, ota[:-1]) == ["OTA1", "OTA2"]
    assert duplicate_names(devs + [devs[5]]) == [devs[5]["name"]]
    with pytest.raises(sz.SizingError):
        sz.check_devices(devs + [devs[5]])
    with pytest.raises(sz.SizingError):
        sz.check_devices(bad)
