"""R2's amplitude check sees ratio errors: its target k0 Vref comes from the design's whole-cell
counts (blocks/biquad/sizing.py k0, unit_counts) and fixed Vref settings, so a drawn capacitor off its ratio moves the
amplitude against the limit. The amplitude here is the difference equations' steady-state
fundamental (blocks/biquad/filter_design.py simulate) with the drawn ratios, at each Vref setting,
judged by oxstep.check against datasheet.yaml's amplitude_v limits scaled to the setting. No
simulation of the circuit."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "biquad"))
import synth  # noqa: E402
from oxstep import check  # noqa: E402

STEPS = 16


@pytest.fixture(scope="module")
def sz():
    return synth.sizing()


def amplitude(sz, fd, ratios, weights, vref):
    """Steady-state fundamental (peak, differential) of the equations over 16 periods."""
    y = fd.simulate(ratios, {0: 0.0, **weights}, vref, 3200 + 16 * STEPS, 2.0)[-16 * STEPS:]
    return abs(np.fft.rfft(y)[16]) * 2 / len(y)


def drawn(sz, name=None, factor=1.0):
    r, w = sz.realised_ratios()
    r, w = dict(r), dict(w)
    if name in r:
        r[name] *= factor
    elif name is not None:
        w[int(name[2:])] *= factor
    return r, w


def verdict(sz, amp, setting):
    """The amplitude check at one Vref setting: within R2's 3 % of k0 Vref (datasheet.yaml's
    amplitude_v limits are R1's setting's; scaled by the setting's fraction)."""
    ds = check.load_datasheet(synth.BIQUAD / "datasheet.yaml")["figures"]["amplitude_v"]
    frac = sz.VREF_FRACTIONS[setting]
    return check.judge(amp / frac, ds["min"], ds["max"])[0]


def test_the_drawing_as_it_is_passes_at_every_setting(sz):
    fd = sz.fd
    r, w = drawn(sz)
    for i, v in enumerate(sz.vref_settings_v()):
        assert verdict(sz, amplitude(sz, fd, r, w, v), i)


@pytest.mark.parametrize("setting", range(4))
@pytest.mark.parametrize("factor", [1.04, 0.96])
def test_damping_branch_4_percent_off_fails_the_amplitude_check(sz, setting, factor):
    """CF (the damping branch, which sets Q) drawn 4 % off: the amplitude moves by 3.7 to 4 %,
    past R2's 3 %, at each setting."""
    fd = sz.fd
    r, w = drawn(sz, "CF", factor)
    v = sz.vref_settings_v()[setting]
    amp = amplitude(sz, fd, r, w, v)
    assert abs(amp / (sz.k0() * v) - 1) > 0.03
    assert not verdict(sz, amp, setting)
    # with the old target (k0 from the drawn cells, Vref following it) the same drawing reads
    # R1's level exactly and would pass: the check was blind to the drawing
    k0_old = amplitude(sz, fd, r, w, 1.0)
    v_old = sz.VOUT_PK_DIFF * sz.VREF_FRACTIONS[setting] / k0_old
    assert verdict(sz, amplitude(sz, fd, r, w, v_old), setting) is True


def branch_share(sz, k):
    """Branch k's share of the step sequence's fundamental, written out from the counts: the sum
    over one period of C_j(n) sin(2 pi n/16) has k = 1, 2, 3 four times each and k = 4 twice."""
    n = sz.unit_counts()
    s = {j: math.sin(j * math.pi / 8) for j in range(1, 5)}
    mult = {1: 4, 2: 4, 3: 4, 4: 2}
    total = sum(mult[j] * n[f"CJ{j}"] * s[j] for j in range(1, 5))
    return mult[k] * n[f"CJ{k}"] * s[k] / total


def test_branch_shares_are_the_counts_not_the_ideal_weights(sz):
    """The counts (4, 8, 10, 11 cells) give shares 6.98, 25.80, 42.14, 25.08 %; the ideal weights
    sin(k pi/8) would give 7.32, 25, 42.68, 25 %: the tests below tell the two apart."""
    got = [branch_share(sz, k) for k in range(1, 5)]
    assert got == pytest.approx([0.06981, 0.25798, 0.42136, 0.25085], abs=5e-5)
    assert sum(got) == pytest.approx(1.0, abs=1e-12)
    ideal = [4 * math.sin(k * math.pi / 8) ** 2 / 8 for k in (1, 2, 3)] + [2 / 8]
    assert max(abs(a - b) for a, b in zip(got, ideal)) > 3e-3


@pytest.mark.parametrize("branch", ["CJ1", "CJ2", "CJ3", "CJ4"])
def test_one_input_branch_4_percent_off_moves_the_amplitude_less_than_r2(sz, branch):
    """An input branch C_jk 4 % large moves the fundamental by 4 % times its share of the step
    sequence's fundamental (branch_share, from the counts: at most 1.69 %, k = 3): inside R2's
    3 %, so R2 alone does not catch it (THD does: tests/test_biquad_design.py)."""
    fd = sz.fd
    r, w = drawn(sz, branch, 1.04)
    v = sz.vref_settings_v()[-1]
    amp = amplitude(sz, fd, r, w, v)
    base = amplitude(sz, fd, *drawn(sz), v)
    moves = 0.04 * branch_share(sz, int(branch[2:]))
    assert amp / base - 1 == pytest.approx(moves, abs=1e-7)
    assert moves < 0.03
    assert verdict(sz, amp, 3)


def test_f1_moves_the_amplitude_by_cj2s_share(sz):
    """F1 (CJ2 at twice its cells): the fundamental of the step sequence grows by CJ2's share of
    it, 25.80 % with the counts (25 % with the ideal weights, past the 1e-6 agreement), so the
    amplitude reads 0.503 V at R1's setting and misses R2 too."""
    fd = sz.fd
    r, w = drawn(sz, "CJ2", 2.0)
    v = sz.vref_settings_v()[-1]
    amp = amplitude(sz, fd, r, w, v)
    share = branch_share(sz, 2)
    assert amp / 0.4 - 1 == pytest.approx(share, abs=1e-6)
    assert abs(share - 0.25) > 1e-3
    assert not verdict(sz, amp, 3)
