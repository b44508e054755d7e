"""Made-up inputs for tests/test_tone.py (test inputs, not a simulation): per-clock sample files of
synthetic tones with known components, a decaying transient on a tone, continuous zero-order-hold
waveforms, and broken sample files. `python3 tests/cases/tone/generate.py` rewrites the files
beside this script; write(folder) writes them elsewhere (the test compares the bytes).

A component (bin, dBc, phase) is a_1 * 10**(dBc/20) * cos(2*pi*bin*n/N + phase), N the window's
samples; harmonic k of a window of P periods is bin k*P. Values are computed with Python's math
module and written with 13 significant digits."""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FCLK = 1.6e6
F0 = FCLK / 16
SPP = 16                      # samples (clocks) per output period
A1 = 0.4                      # fundamental, V peak differential
DC = 0.013                    # offset, V
PHASE1 = 0.37                 # fundamental's phase, rad
T_FIRST = 40e-6               # first sample time, s
FMT = "%.12e"


def _thd_pair(thd_db, h3_dbc=-52.0):
    """H2's dBc that, with H3 at h3_dbc, gives the total THD thd_db."""
    return 10 * math.log10(10 ** (thd_db / 10) - 10 ** (h3_dbc / 10))


def _harm(periods, parts):
    """{k: (dBc, phase)} -> [(bin, dBc, phase)]"""
    return [(k * periods, d, p) for k, (d, p) in parts.items()]


# name: periods, [(bin, dBc, phase)]
TONES = {
    "tone16": (16, _harm(16, {2: (-70.0, 0.7), 3: (-55.0, 2.1), 5: (-62.0, -1.3)})),
    "tone32": (32, _harm(32, {2: (-70.0, -0.4), 3: (-55.0, 1.2), 5: (-62.0, 2.9), 8: (-52.0, 0.0)})),
    "nyquist_phase": (16, _harm(16, {3: (-60.0, 0.5), 8: (-52.0, math.pi / 3)})),
    "thd_past": (16, _harm(16, {2: (_thd_pair(-49.99), 0.4), 3: (-52.0, 1.1)})),
    "thd_inside": (16, _harm(16, {2: (_thd_pair(-50.01), 0.4), 3: (-52.0, 1.1)})),
    "sfdr_past": (16, _harm(16, {2: (-70.0, 0.2), 3: (-61.99, -2.0), 5: (-75.0, 1.0)})),
    "sfdr_inside": (16, _harm(16, {2: (-70.0, 0.2), 3: (-62.01, -2.0), 5: (-75.0, 1.0)})),
    # non-harmonic spurs at bin 7 (7/16 f0, before the fundamental's bin 16) and bin 40 (2.5 f0)
    "spur_before": (16, [(7, -58.0, 0.3), (40, -65.0, -0.9)] + _harm(16, {3: (-78.0, 0.0)})),
    "spur_after": (16, [(7, -65.0, 0.3), (40, -58.0, -0.9)] + _harm(16, {3: (-78.0, 0.0)})),
}

# a tone with a decaying transient c*r**n on top, n = 0 .. SETTLE_PERIODS*SPP - 1
SETTLE_R = 0.96245
SETTLE_C = 0.2
SETTLE_PERIODS = 40
SETTLE_PARTS = [(3, -55.0, 2.1)]          # (harmonic, dBc, phase)

# continuous held waveforms: the tone's per-clock values held for a clock, the change from one
# level to the next a linear ramp of RAMPS[name] clocks starting at the clock edge
ZOH_PERIODS = 16
RAMPS = {"zoh_instant": 1e-4, "zoh_ramp": 1.0 / 16}

def tone_samples(periods, parts):
    nsamp = periods * SPP
    out = []
    for n in range(nsamp):
        x = DC + A1 * math.cos(2 * math.pi * periods * n / nsamp + PHASE1)
        for b, d, p in parts:
            x += A1 * 10 ** (d / 20) * math.cos(2 * math.pi * b * n / nsamp + p)
        out.append(x)
    return out


def settle_samples():
    nsamp = SETTLE_PERIODS * SPP
    out = []
    for n in range(nsamp):
        x = DC + A1 * math.cos(2 * math.pi * n / SPP + PHASE1) + SETTLE_C * SETTLE_R ** n
        for k, d, p in SETTLE_PARTS:
            x += A1 * 10 ** (d / 20) * math.cos(2 * math.pi * k * n / SPP + p)
        out.append(x)
    return out


def held_waveform(ramp_clocks):
    """(t, v) of the held tone: levels x[n] from clock edge n (plus the ramp) to edge n + 1; two
    clocks more than ZOH_PERIODS periods."""
    nclk = ZOH_PERIODS * SPP + 2
    x = [DC + A1 * math.cos(2 * math.pi * n / SPP + PHASE1) for n in range(nclk)]
    t, v = [T_FIRST], [x[0]]
    for n in range(1, nclk):
        te = T_FIRST + n / FCLK
        t += [te, te + ramp_clocks / FCLK]
        v += [x[n - 1], x[n]]
    t.append(T_FIRST + nclk / FCLK)
    v.append(x[-1])
    return t, v


def _sample_text(cols):
    names = list(cols)
    n = len(cols[names[0]])
    lines = [f"# oxstep samples n={n} columns={','.join(names)}"]
    lines += [" ".join(FMT % cols[c][i] for c in names) for i in range(n)]
    return "\n".join(lines) + "\n"


def texts():
    """{file name: text} of every case file."""
    out = {}
    for name, (periods, parts) in TONES.items():
        x = tone_samples(periods, parts)
        t = [T_FIRST + i / FCLK for i in range(len(x))]
        out[name + ".txt"] = _sample_text({"t": t, "vd": x})
    x = settle_samples()
    out["settle.txt"] = _sample_text({"t": [T_FIRST + i / FCLK for i in range(len(x))], "vd": x})
    for name, ramp in RAMPS.items():
        t, v = held_waveform(ramp)
        out[name + ".txt"] = _sample_text({"t": t, "vd": v})
    good = out["tone16.txt"].split("\n")
    garbled = list(good)
    garbled[100] = garbled[100][:-6] + "x" + garbled[100][-5:]
    out["bad_garbled.txt"] = "\n".join(garbled)
    out["bad_truncated.txt"] = "\n".join(good[:201]) + "\n"
    nan = list(good)
    nan[57] = nan[57].split()[0] + " nan"
    out["bad_nan.txt"] = "\n".join(nan)
    return out


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts().items():
        (folder / name).write_bytes(text.encode())
    return folder


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
