"""oxstep/tone.py on the synthetic cases of tests/cases/tone (generate.py): known components
recovered by the FFT and the least-squares route, the Nyquist bin's convention, THD and SFDR on
each side of their limits, the largest spur in both orders, the hold's images, settling, and broken
inputs that must raise MeasureError."""
import math
from pathlib import Path

import numpy as np
import pytest

from cases.tone import generate as gen
from oxstep import tone
from oxstep.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "tone"


def samples(name):
    return tone.read_sample_file(CASES / f"{name}.txt")["vd"]


def expected(periods, parts):
    """(h_dbc {k: dBc} seen by the FFT, thd_db over k = 2..8, sfdr_db, spur_bin) of a tone case."""
    n = periods * gen.SPP
    seen = {}
    for b, d, p in parts:
        seen[b] = d + (20 * math.log10(abs(math.cos(p))) if 2 * b == n else 0.0)
    h = {b // periods: d for b, d in seen.items() if b % periods == 0}
    thd = 10 * math.log10(sum(10 ** (h[k] / 10) for k in range(2, 9) if k in h))
    below = {b: d for b, d in seen.items() if 0 < b < n / 2}
    spur = max(below, key=below.get)
    return h, thd, -below[spur], spur


# ---------------------------------------------------------------- the cases' files
def test_regenerating_the_cases_gives_the_same_bytes(tmp_path):
    gen.write(tmp_path)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in CASES.glob("*.txt"))
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ---------------------------------------------------------------- known tones
@pytest.mark.parametrize("name", sorted(gen.TONES))
def test_tone_figures_recover_the_components(name):
    periods, parts = gen.TONES[name]
    h, thd, sfdr, spur = expected(periods, parts)
    f = tone.tone_figures(samples(name), periods)
    assert f["a1"] == pytest.approx(gen.A1, rel=1e-6)
    for k in range(2, 9):
        if k in h:
            assert f["h_dbc"][k] == pytest.approx(h[k], abs=0.01), k
        else:
            assert f["h_dbc"][k] < -200, k
    assert f["thd_db"] == pytest.approx(thd, abs=0.01)
    assert f["sfdr_db"] == pytest.approx(sfdr, abs=0.01)
    assert f["spur_bin"] == spur


@pytest.mark.parametrize("name", sorted(gen.TONES))
def test_least_squares_route_agrees_with_the_fft(name):
    periods, parts = gen.TONES[name]
    x = samples(name)
    f = tone.tone_figures(x, periods)
    fft_amps = {1: f["a1"], **f["h_amp"]}
    lsq = tone.lsq_harmonics(x, periods)
    verdicts = tone.compare_routes(fft_amps, lsq, f["a1"])
    assert all(v["ok"] for v in verdicts.values()), verdicts
    assert lsq[1] == pytest.approx(gen.A1, rel=1e-6)
    for k, d in expected(periods, parts)[0].items():
        assert lsq[k] == pytest.approx(gen.A1 * 10 ** (d / 20), rel=1e-6), k
        assert verdicts[k]["rule"] == "within 10%"


def test_nyquist_bin_counts_in_thd_not_in_sfdr():
    # tone32: H8 (-52 dBc, cosine phase) sits on fs/2; the largest component below it is H3 (-55)
    f = tone.tone_figures(samples("tone32"), 32)
    assert f["h_dbc"][8] == pytest.approx(-52.0, abs=1e-6)
    assert f["nyquist_dbc"] == pytest.approx(-52.0, abs=1e-6)
    without_h8 = 10 * math.log10(10 ** -7.0 + 10 ** -5.5 + 10 ** -6.2)
    with_h8 = 10 * math.log10(10 ** -7.0 + 10 ** -5.5 + 10 ** -6.2 + 10 ** -5.2)
    assert f["thd_db"] == pytest.approx(with_h8, abs=1e-6)
    assert f["thd_db"] > without_h8 + 1
    assert f["sfdr_db"] == pytest.approx(55.0, abs=1e-6)
    assert f["spur_bin"] == 3 * 32


def test_nyquist_bin_shows_the_cosine_part_in_both_routes():
    # H8 at -52 dBc with phase pi/3: only cos(pi/3) = 1/2 of it is in the samples (-58.02 dBc)
    x = samples("nyquist_phase")
    f = tone.tone_figures(x, 16)
    assert f["h_dbc"][8] == pytest.approx(-52.0 + 20 * math.log10(0.5), abs=1e-6)
    lsq = tone.lsq_harmonics(x, 16, harmonics=[8])
    assert lsq[8] == pytest.approx(f["h_amp"][8], rel=1e-9)


# ---------------------------------------------------------------- each side of the limits
@pytest.mark.parametrize("name,thd", [("thd_past", -49.99), ("thd_inside", -50.01)])
def test_thd_each_side_of_minus_50_db(name, thd):
    f = tone.tone_figures(samples(name), 16)
    assert f["thd_db"] == pytest.approx(thd, abs=0.001)
    assert (f["thd_db"] > -50.0) == (name == "thd_past")


@pytest.mark.parametrize("name,sfdr", [("sfdr_past", 61.99), ("sfdr_inside", 62.01)])
def test_sfdr_each_side_of_62_db(name, sfdr):
    f = tone.tone_figures(samples(name), 16)
    assert f["sfdr_db"] == pytest.approx(sfdr, abs=0.001)
    assert (f["sfdr_db"] < 62.0) == (name == "sfdr_past")
    assert f["spur_bin"] == 3 * 16


@pytest.mark.parametrize("name,spur_bin", [("spur_before", 7), ("spur_after", 40)])
def test_largest_spur_found_before_and_after_the_fundamental(name, spur_bin):
    # -58 and -65 dBc spurs at bins 7 and 40, the larger one first in one case and last in the other
    f = tone.tone_figures(samples(name), 16)
    assert f["spur_bin"] == spur_bin
    assert f["sfdr_db"] == pytest.approx(58.0, abs=1e-6)
    assert f["spur_dbc"] == pytest.approx(-58.0, abs=1e-6)


# ---------------------------------------------------------------- least-squares vs FFT verdicts
@pytest.mark.parametrize("ratio,ok", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_compare_routes_10_percent_each_side(ratio, ok):
    a1 = 0.4
    h3 = a1 * 10 ** (-60 / 20)
    v = tone.compare_routes({1: a1, 3: h3}, {1: a1, 3: h3 * ratio}, a1)
    assert v[1]["ok"] is True
    assert v[3]["ok"] is ok
    assert v[3]["rule"] == "within 10%"


def test_compare_routes_below_the_floor_is_not_judged_by_10_percent():
    a1 = 0.4
    h = a1 * 10 ** (-81 / 20)
    v = tone.compare_routes({1: a1, 4: h}, {1: a1, 4: 2 * h}, a1)        # -75 dBc: below -70
    assert v[4]["ok"] is True and v[4]["rule"].startswith("below -80")
    v = tone.compare_routes({1: a1, 4: h}, {1: a1, 4: 12 * h}, a1)       # -59.4 dBc: not quiet
    assert v[4]["ok"] is False


def test_compare_routes_refuses_mismatched_or_bad_inputs():
    with pytest.raises(MeasureError):
        tone.compare_routes({1: 0.4, 2: 1e-4}, {1: 0.4}, 0.4)
    with pytest.raises(MeasureError):
        tone.compare_routes({1: 0.4, 2: float("nan")}, {1: 0.4, 2: 1e-4}, 0.4)
    with pytest.raises(MeasureError):
        tone.compare_routes({1: 0.4}, {1: 0.4}, 0.0)


# ---------------------------------------------------------------- hold images
def test_ideal_hold_images():
    ideal = tone.ideal_hold_images()
    assert ideal[15] == pytest.approx(20 * math.log10(1 / 15), abs=1e-9)   # -23.52 dB
    assert ideal[17] == pytest.approx(20 * math.log10(1 / 17), abs=1e-9)   # -24.61 dB
    assert round(ideal[15], 2) == -23.52 and round(ideal[17], 2) == -24.61


@pytest.mark.parametrize("offset", [0.0, 0.5 / 64, 0.3])     # t_start after a clock edge, in clocks
def test_images_of_an_instant_hold_are_the_ideal_ones(offset):
    w = tone.read_sample_file(CASES / "zoh_instant.txt")
    t_start = gen.T_FIRST + (1 + offset) / gen.FCLK
    got = tone.images(w["t"], w["vd"], gen.F0, t_start, gen.ZOH_PERIODS)
    for k, d in tone.ideal_hold_images().items():
        assert got[k] == pytest.approx(d, abs=0.1), k
    # the hold's own sinc on the fundamental: sinc(1/16) of the held samples' amplitude
    assert got["a1"] == pytest.approx(gen.A1 * math.sin(math.pi / 16) / (math.pi / 16), rel=1e-3)


def test_images_of_a_hold_with_linear_ramps_fall_by_the_ramps_sinc():
    # a linear ramp over tau is the hold averaged over tau: each line scaled by sinc(f*tau)
    w = tone.read_sample_file(CASES / "zoh_ramp.txt")
    tau = gen.RAMPS["zoh_ramp"] / gen.FCLK
    got = tone.images(w["t"], w["vd"], gen.F0, gen.T_FIRST + 1 / gen.FCLK, gen.ZOH_PERIODS)

    def sinc(u):
        return math.sin(math.pi * u) / (math.pi * u)
    for k, d in tone.ideal_hold_images().items():
        want = d + 20 * math.log10(sinc(k * gen.F0 * tau) / sinc(gen.F0 * tau))
        assert got[k] == pytest.approx(want, abs=0.02), k
        assert got[k] < d - 0.03


def test_images_refuse_a_span_the_waveform_does_not_cover():
    w = tone.read_sample_file(CASES / "zoh_instant.txt")
    late = gen.T_FIRST + 3 / gen.FCLK            # 16 periods from here end past the data
    with pytest.raises(MeasureError):
        tone.images(w["t"], w["vd"], gen.F0, late, gen.ZOH_PERIODS)
    with pytest.raises(MeasureError):
        tone.images(w["t"], w["vd"], gen.F0, gen.T_FIRST, 15.5)


def test_per_clock_samples_of_the_held_waveform_give_the_held_tone():
    # sampled at the end of each clock (0.9 clock after the edge): the held levels themselves
    w = tone.read_sample_file(CASES / "zoh_instant.txt")
    times = tone.clock_times(gen.T_FIRST + 1.9 / gen.FCLK, gen.FCLK, gen.F0, 16)
    x = tone.samples_at(w["t"], w["vd"], times)
    f = tone.tone_figures(x, 16)
    assert f["a1"] == pytest.approx(gen.A1, rel=1e-9)
    assert f["thd_db"] < -200


# ---------------------------------------------------------------- settling
@pytest.mark.parametrize("start", [160, 320])
def test_settled_envelope_is_what_the_decay_predicts(start):
    r, c = gen.SETTLE_R, gen.SETTLE_C
    want = c * r ** start * (r ** -gen.SPP - 1) / gen.A1
    got = tone.settled_envelope(samples("settle"), gen.SPP, start, gen.A1)
    assert got == pytest.approx(want, rel=1e-6)


def test_settled_envelope_refuses_a_window_without_a_previous_period():
    x = samples("settle")
    with pytest.raises(MeasureError):
        tone.settled_envelope(x, 16, 15, gen.A1)
    with pytest.raises(MeasureError):
        tone.settled_envelope(x, 16, len(x), gen.A1)
    with pytest.raises(MeasureError):
        tone.settled_envelope(np.append(x, np.nan), 16, 320, gen.A1)


def test_clocks_to_resolution():
    n = tone.clocks_to_resolution(0.96245, 1e-5)
    assert n == 301                             # ln(1e-5)/ln(0.96245) = 300.81
    assert 0.96245 ** n <= 1e-5 < 0.96245 ** (n - 1)
    for r, res in [(1.0, 1e-5), (0.0, 1e-5), (0.9, 0.0), (0.9, 1.0), (float("nan"), 1e-5)]:
        with pytest.raises(MeasureError):
            tone.clocks_to_resolution(r, res)


# ---------------------------------------------------------------- inputs that cannot be measured
@pytest.mark.parametrize("name", ["bad_garbled", "bad_truncated", "bad_nan"])
def test_broken_sample_files_fail(name):
    with pytest.raises(MeasureError):
        tone.read_sample_file(CASES / f"{name}.txt")


def test_sample_file_round_trip_and_refusals(tmp_path):
    t = gen.T_FIRST + np.arange(32) / gen.FCLK
    x = 0.4 * np.cos(2 * np.pi * np.arange(32) / 16)
    p = tmp_path / "s.txt"
    tone.write_sample_file(p, {"t": t, "vd": x})
    back = tone.read_sample_file(p)
    assert list(back) == ["t", "vd"]
    np.testing.assert_allclose(back["vd"], x, rtol=0, atol=1e-12)
    text = p.read_text()
    (tmp_path / "extra.txt").write_text(text + "1e-5 0.1\n")
    (tmp_path / "nohead.txt").write_text(text.split("\n", 1)[1])
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "short_line.txt").write_text(text.replace("\n", "\n0.5\n", 1).replace("n=32", "n=33"))
    for bad in ["extra", "nohead", "empty", "short_line", "missing"]:
        with pytest.raises(MeasureError):
            tone.read_sample_file(tmp_path / f"{bad}.txt")
    with pytest.raises(MeasureError):
        tone.write_sample_file(tmp_path / "w.txt", {"t": t, "vd": np.append(x[:-1], np.nan)})
    with pytest.raises(MeasureError):
        tone.write_sample_file(tmp_path / "w.txt", {"t": t, "vd": x[:-1]})


def _tone(periods, spp):
    n = np.arange(periods * spp)
    return 0.4 * np.cos(2 * np.pi * n / spp + 0.3) + 1e-3 * np.cos(4 * np.pi * n / spp)


@pytest.mark.parametrize("fn", [tone.coherent_spectrum, tone.tone_figures, tone.lsq_harmonics])
def test_windows_that_are_not_whole_periods_fail(fn):
    x = _tone(16, 16)
    for bad_x, periods in [(x[:-6], 16), (x, 15.5), (x, 17), (x[:16 * 8], 8), ([], 16),
                           (np.append(x[:-1], np.nan), 16), (np.append(x[:-1], np.inf), 16)]:
        with pytest.raises(MeasureError):
            fn(bad_x, periods)


def test_harmonic_bin_beyond_nyquist_is_missing_not_zero():
    x = _tone(16, 8)                 # 8 samples per period: fs/2 is 4 f0
    assert tone.tone_figures(x, 16, harmonics=range(2, 5))["h_dbc"][2] == pytest.approx(
        20 * math.log10(1e-3 / 0.4), abs=1e-6)
    with pytest.raises(MeasureError):
        tone.tone_figures(x, 16, harmonics=range(2, 9))
    with pytest.raises(MeasureError):
        tone.lsq_harmonics(x, 16, harmonics=range(1, 9))
    with pytest.raises(MeasureError):
        tone.tone_figures(_tone(16, 16), 16, harmonics=[])


def test_no_fundamental_fails():
    with pytest.raises(MeasureError):
        tone.tone_figures(np.zeros(256), 16)


def test_time_spans_and_clock_times():
    t0 = 40e-6
    assert tone.whole_periods(t0, t0 + 16 / gen.F0, gen.F0) == 16
    for stop in [t0 + 16.5 / gen.F0, t0 + 16.001 / gen.F0, t0, t0 - 16 / gen.F0]:
        with pytest.raises(MeasureError):
            tone.whole_periods(t0, stop, gen.F0)
    times = tone.clock_times(t0, gen.FCLK, gen.F0, 16)
    assert len(times) == 256 and times[-1] == pytest.approx(t0 + 255 / gen.FCLK, abs=1e-18)
    with pytest.raises(MeasureError):
        tone.clock_times(t0, gen.FCLK, 1.01e5, 16)
    with pytest.raises(MeasureError):
        tone.clock_times(t0, gen.FCLK, gen.F0, 16.5)


def test_samples_at_interpolates_and_refuses_bad_waveforms():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, -2.0])
    np.testing.assert_allclose(tone.samples_at(t, v, [0.25, 1.5, 3.0, 4.0]), [0.5, 2.0, 0.0, -2.0])
    bad = [(t, v, [4.5]), (t, v, [-0.1]), (t, v, []), (np.array([0.0, 1.0, 1.0, 4.0]), v, [0.5]),
           (np.array([0.0, 2.0, 1.0, 4.0]), v, [0.5]), (t, np.array([0, 1, np.nan, 2]), [0.5]),
           (t, v, [np.nan]), (t, v[:3], [0.5])]
    for tt, vv, times in bad:
        with pytest.raises(MeasureError):
            tone.samples_at(tt, vv, times)


# ------------------------------------------------------------------ the pole-pair fit route
def _tone_with_transient(n, harmonics, e0=0.0, r=0.962, theta=0.3906, psi=0.4, start=0, a1=0.4,
                         dc=0.01):
    """a1 cos(2 pi m/16 + 0.3) + harmonics {k: (dBc, phase)} + e0 r^m cos(theta m + psi),
    m = start .. start + n - 1 (the transient counted from m = 0)."""
    m = np.arange(start, start + n, dtype=float)
    x = dc + a1 * np.cos(2 * np.pi * m / 16 + 0.3)
    for k, (dbc, ph) in harmonics.items():
        x = x + a1 * 10 ** (dbc / 20) * np.cos(2 * np.pi * k * m / 16 + ph)
    return x + e0 * r ** m * np.cos(theta * m + psi)


HARM = {2: (-95.0, 0.2), 3: (-88.0, 1.3), 5: (-100.0, -0.7), 8: (-110.0, 0.0)}


def test_pole_pair_fit_recovers_the_steady_harmonics_from_an_unsettled_start():
    """A tone with a residual transient of 1 % (a window that is not whole periods, 91 samples):
    the fit gives each harmonic within 1 % and the pole pair; the coherent FFT of a whole-period
    window of the same unsettled samples is off by far more (its leakage)."""
    x = _tone_with_transient(91, HARM, e0=0.004)
    fit = tone.fit_with_pole_pair(x, 16, 0.9624, 0.3909)
    a1 = fit["amps"][1]
    assert a1 == pytest.approx(0.4, rel=1e-6)
    for k, (dbc, _) in HARM.items():
        assert 20 * math.log10(fit["amps"][k] / a1) == pytest.approx(dbc, abs=0.09)
    assert fit["r"] == pytest.approx(0.962, abs=1e-5) and fit["theta"] == pytest.approx(0.3906, abs=1e-5)
    fft = tone.tone_figures(x[27:91], 4, min_periods=4)
    assert abs(fft["h_dbc"][2] - HARM[2][0]) > 3.0


def test_fit_model_predicts_the_window_and_the_leakage():
    """The fitted model continued over a later window reproduces the samples there, and
    transient_leakage is the difference between that window's harmonic bins and the steady ones."""
    x = _tone_with_transient(100, HARM, e0=0.004)
    fit = tone.fit_with_pole_pair(x[8:99], 16, 0.9624, 0.3909)
    pred = tone.fit_model(fit, np.arange(35 - 8, 35 - 8 + 64))
    assert np.max(np.abs(pred - x[35:99])) < 1e-9
    leak = tone.transient_leakage(fit, 35 - 8, 64, 4)
    only = _tone_with_transient(64, {}, e0=0.004, start=35, a1=0.0, dc=0.0)
    amp = np.abs(np.fft.rfft(only)) / 64 * 2
    for k in range(2, 8):
        assert leak[k] == pytest.approx(amp[4 * k], rel=1e-6, abs=1e-15)


def test_fit_route_tells_a_harmonic_that_changes_within_the_record():
    """H3 doubled in the window's samples alone (the tone not periodic over the record): the
    prediction, fitted on samples 8 to 99 of which the window is 64, differs from the window's FFT
    by more than the figures' 10 % (0.83 dB); with H3 steady they agree within 0.01 dB."""
    x = _tone_with_transient(99, HARM, e0=0.002)
    y = x.copy()
    m = np.arange(35, 99)
    y[35:99] += 0.4 * 10 ** (-88.0 / 20) * np.cos(2 * np.pi * 3 * m / 16 + 1.3)   # H3 twice
    for data, differs in ((x, False), (y, True)):
        fit = tone.fit_with_pole_pair(data[8:99], 16, 0.9624, 0.3909)
        pred = tone.tone_figures(tone.fit_model(fit, np.arange(27, 27 + 64)), 4, min_periods=4)
        got = tone.tone_figures(data[35:99], 4, min_periods=4)
        d = abs(got["h_dbc"][3] - pred["h_dbc"][3])
        assert (d > 0.83) if differs else (d < 0.01), d


@pytest.mark.parametrize("bad,msg", [
    (dict(x=np.ones(10)), "too short"),
    (dict(r0=1.0), "pole guess"),
    (dict(theta0=0.0), "pole guess"),
    (dict(x=np.array([1.0, np.nan] * 40)), "non-finite"),
    (dict(spp=2), "samples per period"),
])
def test_pole_pair_fit_refuses_what_it_cannot_fit(bad, msg):
    args = dict(x=_tone_with_transient(91, HARM, e0=0.004), spp=16, r0=0.9624, theta0=0.3909)
    args.update(bad)
    with pytest.raises(MeasureError, match=msg):
        tone.fit_with_pole_pair(args["x"], args["spp"], args["r0"], args["theta0"])
