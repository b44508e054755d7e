"""B3's design code (blocks/biquad/filter_design.py, blocks/biquad/sizing.py) against routes of its
own: a time-domain run of the circuit's difference equations written here, numpy polynomial roots,
a bilinear transform done by mapping poles, FFTs of simulated sequences, Parseval sums, a periodic
steady state solved by linear algebra. No ngspice. Each design gate (ratios, gains, poles,
scaling, k0, periodicity, noise, matching, cells, F1, device list) has a case past it that must
fail; the agreement tolerances between the code and the routes here have none."""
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

def fundamental_per_vref(caps, weights, swap=2.0):
    q = step_sequence(weights, SETTLE + PERIODS * STEPS, 1.0, swap)
    _, v2 = run_fl(caps, q[:, None])
    x = np.fft.fft(v2[-PERIODS * STEPS:, 0])
    return abs(x[PERIODS]) * 2 / (PERIODS * STEPS), v2[:, 0]


def ideal_weights(scaled):
    return {k: scaled["CJ"] * math.sin(k * math.pi / 8) for k in range(1, 5)}


def test_k0_is_the_simulated_fundamental_per_volt_of_the_ideal_design(sz, fd, drawn):
    """R2's k0: the fundamental per volt of Vref of the equations with the design's ideal
    (scaled) ratios and step weights sin(k pi/8); the drawn cells give drawn_k0, reported only."""
    _, scaled, _ = sz.ratios()
    k0_sim, v2 = fundamental_per_vref(scaled, ideal_weights(scaled))
    assert abs(sz.k0() / k0_sim - 1) < 1e-6
    r, w, *_ = drawn
    k0_drawn_sim, v2d = fundamental_per_vref(r, w)
    assert abs(sz.drawn_k0() / k0_drawn_sim - 1) < 1e-6
    # fd.simulate runs the same equations
    assert np.max(np.abs(fd.simulate(r, {0: 0.0, **w}, 1.0, len(v2d), 2.0) - v2d)) < 1e-12
    # the 1e-6 gate tells the drawn weights from the ideal ones
    assert abs(k0_drawn_sim / k0_sim - 1) > 1e-6
    # and swap factor 1 from 2
    assert abs(fundamental_per_vref(scaled, ideal_weights(scaled), swap=1.0)[0] / sz.k0() - 1) > 0.4


def test_k0_and_vref_do_not_follow_the_drawn_cells(sz, monkeypatch):
    """A drawn capacitor off its ratio (F1's CJ2 at twice its ratio, CF 4 % large) moves
    drawn_k0, never k0 or the Vref settings: the amplitude check then sees the drawing's error."""
    k0, vrefs = sz.k0(), sz.vref_settings_v()
    real = sz.capacitors
    for name, factor, moves in (("CJ2", 2.0, 0.25), ("CF", 1.04, -0.0385)):
        def drawn_off(name=name, factor=factor):
            caps = real()
            caps[name] = dict(caps[name], realised=caps[name]["realised"] * factor)
            return caps
        monkeypatch.setattr(sz, "capacitors", drawn_off)
        assert sz.k0() == k0 and sz.vref_settings_v() == vrefs
        assert sz.drawn_k0() / sz.k0() - 1 == pytest.approx(moves, abs=0.003)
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


def test_r1_level_by_simulation(sz, drawn):
    _, scaled, _ = sz.ratios()
    k0_sim, _ = fundamental_per_vref(scaled, ideal_weights(scaled))
    assert k0_sim * sz.bench_context()["vref"] == pytest.approx(0.4, rel=1e-6)
    # the drawn cells land within 1e-4 of it (their ratios' rounding to the grid)
    r, w, *_ = drawn
    assert fundamental_per_vref(r, w)[0] * sz.bench_context()["vref"] == pytest.approx(0.4, rel=1e-4)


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
# 7. Unit capacitor: kT/C budget and matching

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


def test_unit_capacitor_matching(sz, drawn):
    _, caps, _ = sz.ratios()
    area = drawn[2]["side_um"] ** 2
    vref = sz.vref_for(caps)
    code = sz.mismatch_thd_db(caps, area, vref)
    mine = my_mismatch_thd_db(sz, caps, area, vref)
    assert code == pytest.approx(mine, abs=1e-6)
    assert code <= sz.MATCH_THD_MAX_DB
    # the gate fails for a unit far below the drawn one (0.5 um2)
    assert my_mismatch_thd_db(sz, caps, 0.5, vref) > sz.MATCH_THD_MAX_DB


# ---------------------------------------------------------------------------------------------
# 8. Capacitor cells

def cells_by_capacitor(devices):
    """{(capacitor, side): [(w, l), ...]} from the device list's cmim cells (names CAP_0, CJ1N_2)."""
    out = {}
    for d in devices:
        if d["kind"] != "cmim":
            continue
        stem = d["name"].rsplit("_", 1)[0]
        out.setdefault((stem[:-1], stem[-1]), []).append((d["w_um"], d["l_um"]))
    return out


def cell_ratio_misses(cells, targets, side, perimeter=True, tol=1e-3):
    cu = cmim_ff(side, side) if perimeter else 1.5 * side * side
    misses = []
    for (name, s), cl in cells.items():
        c = sum(cmim_ff(w, l) if perimeter else 1.5 * w * l for w, l in cl)
        if abs(c / cu / targets[name] - 1) > tol:
            misses.append((name, s))
    missing = {(n, s) for n in targets for s in "PN"} - set(cells)
    return misses + sorted(missing)


def cap_targets(sz):
    _, scaled, _ = sz.ratios()
    t = {k: scaled[k] for k in ("CA", "CB", "CC", "CD", "CF")}
    t.update({f"CJ{k}": scaled["CJ"] * math.sin(k * math.pi / 8) for k in range(1, 5)})
    return t


def test_capacitor_cells_realise_their_ratios(sz, drawn):
    side = drawn[2]["side_um"]
    cells = cells_by_capacitor(drawn[4])
    targets = cap_targets(sz)
    assert set(cells) == {(n, s) for n in targets for s in "PN"}
    assert cell_ratio_misses(cells, targets, side) == []
    for (name, s), cl in cells.items():
        assert cl == cells[(name, "P")]                      # both sides alike
        assert all(w == side for w, _ in cl)                 # one width: the unit's side
        assert [l for _, l in cl] == drawn[3][name]["cells"]


def test_cell_ratio_gate_fails_without_perimeter_term_or_a_cell(sz, drawn):
    side = drawn[2]["side_um"]
    cells = cells_by_capacitor(drawn[4])
    targets = cap_targets(sz)
    assert cell_ratio_misses(cells, targets, side, perimeter=False) != []
    garbled = dict(cells)
    garbled[("CD", "N")] = garbled[("CD", "N")][:-1]
    assert cell_ratio_misses(garbled, targets, side) == [("CD", "N")]
    del garbled[("CA", "P")]
    assert ("CA", "P") in cell_ratio_misses(garbled, targets, side)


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

def test_f1_doubled_branch_misses_r1_in_the_ideal_circuit(sz, fd, drawn):
    """One branch weight doubled (drawn ratios and weights, swap 2, harmonics 2..8 of 16 periods
    after 3200 clocks): THD as computed here at commit ed304d8's sizing: k = 1: -46.29 dB,
    k = 2: -44.35 dB, k = 3: -47.27 dB, k = 4: -44.35 dB; all above R1's -50 dB. The drawn
    weights undoubled: below -100 dB."""
    r, w, *_ = drawn
    recorded = {1: -46.29, 2: -44.35, 3: -47.27, 4: -44.35}
    clocks = SETTLE + PERIODS * STEPS
    q = np.stack([step_sequence({**w, k: 2 * w[k]}, clocks) for k in range(1, 5)]
                 + [step_sequence(w, clocks)], axis=1)
    _, v2 = run_fl(r, q)
    thd = {k: thd_db(v2[:, k - 1]) for k in range(1, 5)}
    for k in range(1, 5):
        assert thd[k] > -50.0
        assert thd[k] == pytest.approx(recorded[k], abs=0.01)
        assert sz.thd_of(v2[:, k - 1]) == pytest.approx(thd[k], abs=1e-9)
    assert thd_db(v2[:, 4]) < -100.0


def test_thd_measure_orders_and_scale():
    """thd_db here: a known third harmonic at -40 dB, fundamental and harmonic in either order of
    size; a missing fundamental or a garbled sequence raises."""
    n = np.arange(SETTLE + PERIODS * STEPS)
    y = np.sin(2 * np.pi * n / 16) + 0.01 * np.sin(2 * np.pi * 3 * n / 16 + 0.3)
    assert thd_db(y) == pytest.approx(-40.0, abs=1e-9)
    y2 = 0.01 * np.sin(2 * np.pi * n / 16) + np.sin(2 * np.pi * 3 * n / 16)
    assert thd_db(y2) == pytest.approx(40.0, abs=1e-9)
    with pytest.raises(ValueError):
        thd_db(np.sin(2 * np.pi * 3 * n / 16))
    with pytest.raises(ValueError):
        thd_db(np.full(len(n), np.nan))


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
