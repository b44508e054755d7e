"""Fleischer-Laker low-pass biquad: capacitor ratios from f0/fclk, Q and the gain at f0, the
z-domain responses of the circuit as drawn, the stepped-input sequence and its ideal amplitude.
Plain numpy; used by sizing.py (B3) and by the tests (the Table 3.10 known answer).

The circuit (blocks/biquad/sizing.py draws it), per side, both integrators updating in phase 2:
  integrator 1 (OTA1, feedback CD): V1(n) = V1(n-1) + (CA/CD) V2(n-1) + (CJ/CD) u(n)
  integrator 2 (OTA2, feedback CB, damping CF): (CB+CF) V2(n) = CB V2(n-1) - CC V1(n)
CA samples V2 in phase 1 and dumps it in phase 2 (non-inverting, one clock late); CC couples V1
into integrator 2 within phase 2 (inverting, no delay); CF is discharged in phase 1 and put beside
CB in phase 2. Eliminating V1:
  V2/u = -CJ CC / Den(z),  Den(z) = CD(CB+CF) - (2 CD CB + CD CF - CA CC) z^-1 + CD CB z^-2,
the denominator of the thesis's eq. (3.10) (Practical Design of Analog Sinewave Generators,
section 3.3.2 A). The generator's output is V2, the output of the integrator that holds CB and
CF: its DC gain is CJ/CA (-8.29 dB for Table 3.10), the -8 dB of the thesis's Tables 3.15 and
3.16, and its gain near fclk/16 is +6.07 dB. Reading note: eq. (3.10) as printed, numerator
CD CJ z^-1 (1 - z^-1), has no DC gain; it is the band-pass response of the CB/CF integrator when
CJ feeds that integrator, and does not fit the -8 dB of those tables.
V1 = -(CB + CF - CB z^-1) V2 / CC is the other integrator's output.
"""
import cmath
import math

import numpy as np


def bilinear_poles(f_ratio, q):
    """Denominator 1 + b1 z^-1 + b0 z^-2 of the bilinear transform of s^2 + (W/Q) s + W^2 with
    W = 2 tan(pi f0/fclk) (pre-warped so that the pole frequency lands on f0). Returns (b1, b0)."""
    w = 2 * math.tan(math.pi * f_ratio)
    d0 = 4 + 2 * w / q + w * w
    return (-8 + 2 * w * w) / d0, (4 - 2 * w / q + w * w) / d0


def fl_lowpass_ratios(f_ratio, q, gain_db, cc=1.0, cj=2.0):
    """Capacitor ratios {CA, CB, CC, CD, CF, CJ} for a pole pair at f0 = f_ratio*fclk with quality
    factor q and |V2/u| = 10^(gain_db/20) at f0, with CC and CJ as given (normalisation).
    Matching Den(z)/(CD(CB+CF)) to 1 + b1 z^-1 + b0 z^-2 gives CB/(CB+CF) = b0 and
    CA CC / (CD (CB+CF)) = 1 + b0 + b1; the gain at f0 fixes the product CD (CB+CF); the split
    between CD and CB+CF is CD = CC/|1 - exp(-j w0)| (the one choice the thesis does not state:
    with it the band-pass response of eq. (3.10) and the low-pass output have the same gain at
    f0, and Table 3.10 comes out within 0.8 %)."""
    b1, b0 = bilinear_poles(f_ratio, q)
    z0 = cmath.exp(1j * 2 * math.pi * f_ratio)
    den_n = 1 + b1 / z0 + b0 / z0 ** 2
    g = 10 ** (gain_db / 20)
    p = cc * cj / (g * abs(den_n))            # CD (CB + CF)
    cd = cc / abs(1 - 1 / z0)
    s = p / cd
    cb = b0 * s
    return {"CA": (1 + b0 + b1) * s * cd / cc, "CB": cb, "CC": cc, "CD": cd, "CF": s - cb,
            "CJ": cj}


def den(caps, z):
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    return D * (B + F) - (2 * D * B + D * F - A * C) / z + D * B / z ** 2


def t_out(caps, f_ratio):
    """V2/u at f = f_ratio*fclk (complex), u the input charge per CJ as a voltage."""
    z = np.exp(1j * 2 * np.pi * np.asarray(f_ratio, dtype=float))
    return -caps["CJ"] * caps["CC"] / den(caps, z)


def t_v1(caps, f_ratio):
    """V1/u: the other integrator's output."""
    z = np.exp(1j * 2 * np.pi * np.asarray(f_ratio, dtype=float))
    return -(caps["CB"] + caps["CF"] - caps["CB"] / z) * t_out(caps, f_ratio) / caps["CC"]


def t_bandpass_310(caps, f_ratio):
    """Eq. (3.10) as printed (for the reading note's numbers)."""
    z = np.exp(1j * 2 * np.pi * np.asarray(f_ratio, dtype=float))
    return (-caps["CD"] * caps["CJ"] / z + caps["CD"] * caps["CJ"] / z ** 2) / den(caps, z)


def pole_radius(caps):
    """|z| of the pole pair per clock: the tone's envelope decays as r^n."""
    return math.sqrt(caps["CB"] / (caps["CB"] + caps["CF"]))


def pole_angle(caps):
    """Angle (rad per clock) of the pole pair, the roots of Den(z) (z^2 Den(z) = CD(CB+CF) z^2 -
    (2 CD CB + CD CF - CA CC) z + CD CB): the residual transient rings as r^n cos(angle n)."""
    a = caps["CD"] * (caps["CB"] + caps["CF"])
    b = -(2 * caps["CD"] * caps["CB"] + caps["CD"] * caps["CF"] - caps["CA"] * caps["CC"])
    c = caps["CD"] * caps["CB"]
    disc = b * b - 4 * a * c
    if disc >= 0:
        raise ValueError("the pole pair is real: no ringing")
    return math.atan2(math.sqrt(-disc), -b)


def dynamic_range_scale(caps, f_ratio):
    """Scale CD and CC by k = |V1/V2| at f0 so that both integrators swing alike at the tone
    (V1 -> V1/k, V2 unchanged). Returns (scaled caps, k)."""
    k = float(abs(t_v1(caps, f_ratio) / t_out(caps, f_ratio)))
    out = dict(caps)
    out["CD"] = caps["CD"] * k
    out["CC"] = caps["CC"] * k
    return out, k


def step_levels(steps=16):
    """Branch k(n) and sign of each step n: the biquad's input follows sin(2 pi n/16) with
    |sin| = sin(k pi/8), k = 0..4 (Practical Design of Analog Sinewave Generators, eqs. (3.11),
    (3.12))."""
    out = []
    for n in range(steps):
        k = n % 8 if n % 8 <= 4 else 8 - n % 8
        out.append((k, 1 if n < 8 else -1))
    return out


def branch_weights(cj=1.0):
    """C_jk = CJ sin(k pi/8), k = 1..4."""
    return {k: cj * math.sin(k * math.pi / 8) for k in range(1, 5)}


def simulate(caps, weights, vin, clocks, swap_factor=2.0):
    """The difference equations above driven by the stepped input: u(n) = swap_factor * sign(n) *
    (weights[k(n)]/CJ) * vin (swap_factor 2: each branch's bottom plate goes from one reference
    to the other, so a side gets +-Vref and the differential charge is 2 C Vref). weights: the
    realised branch capacitors (same unit as caps). Returns V2 (differential) per clock."""
    A, B, C, D, F = (caps[k] for k in ("CA", "CB", "CC", "CD", "CF"))
    lv = step_levels()
    v1 = v2 = 0.0
    out = np.empty(clocks)
    for n in range(clocks):
        k, sg = lv[n % 16]
        q = swap_factor * sg * (weights[k] if k else 0.0) * vin
        v1 = v1 + (A / D) * v2 + q / D
        v2 = (B * v2 - C * v1) / (B + F)
        out[n] = v2
    return out


def ideal_k0(caps, swap_factor=2.0):
    """Ideal amplitude of the fundamental per volt of Vref: the sampled input is exactly
    swap_factor * Vref * sin(2 pi n/16) (times CJ), so V2's amplitude is swap_factor |T(f0)|."""
    return swap_factor * float(abs(t_out(caps, 1 / 16)))
