"""A short report on B3's tone beside its figures (blocks/biquad/tone_report.md): THD against the
sampling instant, and why the hold's image at 17 f0 stands above the one at 15 f0 (an ideal hold
gives the reverse). Reads a build folder's thd runs (the full form's, by default at the CI corners);
no simulation of its own.

    python3 blocks/biquad/tone_report.py [BUILD]      # writes blocks/biquad/tone_report.md

The output minus the ideal hold of its own samples (the value sampled at the end of phase 1 held
over the whole clock) is split per 25 ns of the clock by least squares into a part that follows the
clock's step (new value - old: the output settling in phase 2) and a part that follows the held
value (a charge sharing proportional to the output); a term of the second kind that is short has a
flat spectrum and adds the same to every image against the hold's sinc, which is positive at
15 f0 and negative at 17 f0 relative to the fundamental."""
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from oxstep import kit, tone  # noqa: E402

CORNERS = [kit.corner_name(c) for c in kit.corners("short")]


def decompose(fig, c, run_dir, points_per_clock=256, bin_ns=25.0):
    d = fig.load_thd({"run_dir": str(run_dir)})
    t, v = d["x"], d["vp"] - d["vn"]
    per, th = c["period_ns"] * 1e-9, c["t_hold_us"] * 1e-6
    f0 = 1 / (c["steps"] * per)
    _i0, t_win = fig.window(c)
    x = tone.samples_at(t, v, fig.sample_times(c))
    p = c["periods"]
    n = p * c["steps"] * points_per_clock
    tu = t_win + np.arange(n) / (n / p * f0)
    vu = np.interp(tu, t, v)
    k = np.clip(np.floor((tu - th) / per + 1e-9).astype(int), 1, len(x) - 1)
    zoh = x[k]                       # sample k is taken at the end of clock k's phase 1
    out, hold, diff = np.fft.rfft(vu), np.fft.rfft(zoh), np.fft.rfft(vu - zoh)
    a1 = abs(out[p])
    img = {h: {"output_dbc": 20 * np.log10(abs(out[h * p]) / a1),
               "ideal_hold_dbc": 20 * np.log10(abs(hold[h * p]) / abs(hold[p])),
               "output_minus_hold_dbc": 20 * np.log10(abs(diff[h * p]) / a1)} for h in (15, 17)}
    ph = ((tu - th) % per) * 1e9
    dev = vu - zoh
    rows = []
    for b0 in np.arange(0, c["period_ns"], bin_ns):
        m = (ph >= b0) & (ph < b0 + bin_ns)
        kk = k[m]
        a = np.column_stack([x[kk] - x[kk - 1], x[kk]])
        co = np.linalg.lstsq(a, dev[m], rcond=None)[0]
        rows.append((b0, co[0], co[1]))
    return img, rows


def report(build):
    sz = kit.load_block_module("biquad", "sizing")
    fig = kit.load_block_module("biquad", "figures")
    c = sz.bench_context("full")
    lines = ["# B3: the tone beside its figures", "",
             f"Written by `python3 blocks/biquad/tone_report.py` from the full form's thd runs at "
             f"the CI corners; no simulation of its own. Each run is named below.", ""]
    runs = {}
    for cn in CORNERS:
        res = json.loads((Path(build) / "biquad" / "results" / "schematic" / f"{cn}.json").read_text())
        runs[cn] = res
    lines += ["## Runs", "", "| corner | command | commit | date | step cap and attempts |", "|---|---|---|---|---|"]
    for cn, res in runs.items():
        r = res["run"]
        att = (r.get("attempts") or {}).get("thd")
        lines.append(f"| {cn} | `{r['command']}` | {r['commit']} | {r['date']} | "
                     f"{c['tmax_ns']:g} ns" + (f", retried: {att}" if att else ", one run") + " |")
    lines += ["", "## THD against the sampling instant", "",
              "The output is sampled this long before phase 1 ends (the figure uses 10 ns); "
              "the window and everything else as thd_db.", "",
              "| corner | " + " | ".join(f"{b:g} ns" for b in fig.SAMPLE_INSTANTS_NS) + " |",
              "|---" * (1 + len(fig.SAMPLE_INSTANTS_NS)) + "|"]
    for cn, res in runs.items():
        tb = res["notes"]["thd_by_sample_before_ns"]
        lines.append(f"| {cn} | " + " | ".join(f"{tb[str(b)] if str(b) in tb else tb[b]:.2f} dB"
                                               for b in fig.SAMPLE_INSTANTS_NS) + " |")
    lines += ["", "Cause: phase 1 connects CA (charged to vcm in phase 2) to the output; the charge "
              "sharing pulls the output toward vcm by a share of its value, and OTA2 restores it "
              "within some tens of ns (slower at mos_ss). A sample taken 200 ns before phase 1 "
              "ends, about 110 ns into phase 1, still holds part of that signal-dependent dip; from "
              "100 ns before the end on the output is held.", ""]
    img, rows = decompose(fig, c, Path(runs[CORNERS[0]]["run"]["run_dirs"]["thd"]))
    lines += [f"## The hold's images ({CORNERS[0]})", "",
              "| order | output | ideal hold of the samples | output minus that hold |", "|---|---|---|---|"]
    for h, v in img.items():
        lines.append(f"| {h} f0 | {v['output_dbc']:.2f} dBc | {v['ideal_hold_dbc']:.2f} dBc | "
                     f"{v['output_minus_hold_dbc']:.2f} dBc |")
    lines += ["", "The output minus the ideal hold, per 25 ns of the clock (0: clk falls, phase 2 "
              "begins; 312.5 ns: phase 1 begins), as a share of the clock's step and of the held "
              "value:", "", "| ns into the clock | x step | x value |", "|---|---|---|"]
    for b0, a, b in rows:
        if abs(a) > 1e-3 or abs(b) > 2e-3:
            lines.append(f"| {b0:.0f} to {b0 + 25:.0f} | {a:+.4f} | {b:+.4f} |")
    lines += ["", "Cause: the output settles to its new value early in phase 2 (the x step column) "
              "and dips by a few per cent of its value for some tens of ns after phase 1 begins "
              "(the x value column, CA's charge sharing). The dip is short, so its spectrum is flat: "
              "it adds the same term to every image, against the hold's sinc that is positive at "
              "15 f0 and negative at 17 f0 relative to the fundamental, lowering the image at 15 f0 "
              "and raising the one at 17 f0. The images are reported beside THD, not counted in "
              "it (specification section 4.1).", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    build = sys.argv[1] if len(sys.argv) > 1 else str(kit.build_root())
    (HERE / "tone_report.md").write_text(report(build) + "\n")
    print(f"wrote {HERE / 'tone_report.md'}")
