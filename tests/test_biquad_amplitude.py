"""R2's amplitude check sees ratio errors: its target k0 Vref comes from the design's ideal ratios
(blocks/biquad/sizing.py k0) and fixed Vref settings, so a drawn capacitor off its ratio moves the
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


@pytest.mark.parametrize("branch,moves", [("CJ1", 0.0029), ("CJ2", 0.0100), ("CJ3", 0.0171),
                                          ("CJ4", 0.0100)])
def test_one_input_branch_4_percent_off_moves_the_amplitude_less_than_r2(sz, branch, moves):
    """An input branch C_jk 4 % large moves the fundamental by 4 % times its share of the step
    sequence's sin^2 (at most 1.71 %, k = 3): inside R2's 3 %, so R2 alone does not catch it
    (THD does: tests/test_biquad_design.py)."""
    fd = sz.fd
    r, w = drawn(sz, branch, 1.04)
    v = sz.vref_settings_v()[-1]
    amp = amplitude(sz, fd, r, w, v)
    base = amplitude(sz, fd, *drawn(sz), v)
    assert amp / base - 1 == pytest.approx(moves, abs=0.0005)
    assert verdict(sz, amp, 3)


def test_f1_moves_the_amplitude_by_a_quarter(sz):
    """F1 (CJ2 at twice its ratio): the fundamental of the step sequence grows by 25 %, so the
    amplitude reads 0.5 V at R1's setting and misses R2 too."""
    fd = sz.fd
    r, w = drawn(sz, "CJ2", 2.0)
    v = sz.vref_settings_v()[-1]
    amp = amplitude(sz, fd, r, w, v)
    assert amp / 0.4 - 1 == pytest.approx(0.25, abs=0.002)
    assert not verdict(sz, amp, 3)
