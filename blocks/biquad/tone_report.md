# B3: the tone beside its figures

Written by `python3 blocks/biquad/tone_report.py` from the full form's thd runs at the CI corners; no simulation of its own. Each run is named below.

## Runs

| corner | command | commit | date | step cap and attempts |
|---|---|---|---|---|
| mos_tt-cap_typ-res_typ | `python3 -m oxstep sim --block biquad --form full --jobs 4` | 4baacc97584b4305b0ddffb31d91b376819b52d4 | 2026-12-18 13:30 UTC | 10 ns, one run |
| mos_ss-cap_wcs-res_wcs | `python3 -m oxstep sim --block biquad --form full --jobs 4` | 4baacc97584b4305b0ddffb31d91b376819b52d4 | 2026-12-18 13:30 UTC | 10 ns, one run |
| mos_ff-cap_bcs-res_bcs | `python3 -m oxstep sim --block biquad --form full --jobs 4` | 4baacc97584b4305b0ddffb31d91b376819b52d4 | 2026-12-18 13:30 UTC | 10 ns, one run |

## THD against the sampling instant

The output is sampled this long before phase 1 ends (the figure uses 10 ns); the window and everything else as thd_db.

| corner | 10 ns | 20 ns | 100 ns | 200 ns |
|---|---|---|---|---|
| mos_tt-cap_typ-res_typ | -96.08 dB | -96.06 dB | -96.23 dB | -85.36 dB |
| mos_ss-cap_wcs-res_wcs | -91.46 dB | -91.49 dB | -91.84 dB | -72.05 dB |
| mos_ff-cap_bcs-res_bcs | -95.27 dB | -95.27 dB | -94.97 dB | -92.14 dB |

Cause: phase 1 connects CA (charged to vcm in phase 2) to the output; the charge sharing pulls the output toward vcm by a share of its value, and OTA2 restores it within some tens of ns (slower at mos_ss). A sample taken 200 ns before phase 1 ends, about 110 ns into phase 1, still holds part of that signal-dependent dip; from 100 ns before the end on the output is held.

## The hold's images (mos_tt-cap_typ-res_typ)

| order | output | ideal hold of the samples | output minus that hold |
|---|---|---|---|
| 15 f0 | -24.26 dBc | -23.52 dBc | -35.36 dBc |
| 17 f0 | -24.00 dBc | -24.61 dBc | -34.64 dBc |

The output minus the ideal hold, per 25 ns of the clock (0: clk falls, phase 2 begins; 312.5 ns: phase 1 begins), as a share of the clock's step and of the held value:

| ns into the clock | x step | x value |
|---|---|---|
| 0 to 25 | -0.8140 | -0.0429 |
| 25 to 50 | -0.2407 | +0.0461 |
| 50 to 75 | -0.0597 | +0.0162 |
| 75 to 100 | -0.0135 | +0.0045 |
| 100 to 125 | -0.0026 | +0.0015 |
| 300 to 325 | +0.0006 | -0.0579 |
| 325 to 350 | +0.0005 | -0.0378 |
| 350 to 375 | +0.0006 | -0.0023 |

Cause: the output settles to its new value early in phase 2 (the x step column) and dips by a few per cent of its value for some tens of ns after phase 1 begins (the x value column, CA's charge sharing). The dip is short, so its spectrum is flat: it adds the same term to every image, against the hold's sinc that is positive at 15 f0 and negative at 17 f0 relative to the fundamental, lowering the image at 15 f0 and raising the one at 17 f0. The images are reported beside THD, not counted in it (specification section 4.1).

