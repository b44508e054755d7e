mos_ss-cap_wcs-res_wcs_10ns:
  command: python3 tests/cases/biquad/samples.py retry mos_ss-cap_wcs-res_wcs 10 8
    12
  commit: de064e6082a2e9e63ed962899e46699a4e8f7e25
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 20:27 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 10.0
  window_samples: 64
mos_ss-cap_wcs-res_wcs_12ns:
  command: python3 tests/cases/biquad/samples.py retry mos_ss-cap_wcs-res_wcs 10 8
    12
  commit: de064e6082a2e9e63ed962899e46699a4e8f7e25-dirty
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 20:27 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 12.0
  window_samples: 64
mos_ss-cap_wcs-res_wcs_8ns:
  command: python3 tests/cases/biquad/samples.py retry mos_ss-cap_wcs-res_wcs 10 8
    12
  commit: de064e6082a2e9e63ed962899e46699a4e8f7e25-dirty
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 20:27 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 8.0
  window_samples: 64
mos_tt-cap_typ-res_typ_10ns:
  command: python3 tests/cases/biquad/samples.py retry mos_tt-cap_typ-res_typ 10 8
    12
  commit: de064e6082a2e9e63ed962899e46699a4e8f7e25-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 20:33 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 10.0
  window_samples: 64
mos_tt-cap_typ-res_typ_12ns:
  command: python3 tests/cases/biquad/samples.py retry mos_tt-cap_typ-res_typ 10 8
    12
  commit: de064e6082a2e9e63ed962899e46699a4e8f7e25-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 20:33 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 12.0
  window_samples: 64
mos_tt-cap_typ-res_typ_8ns:
  command: python3 tests/cases/biquad/samples.py retry mos_tt-cap_typ-res_typ 10 8
    12
  commit: de064e6082a2e9e63ed962899e46699a4e8f7e25-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 20:33 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 8.0
  window_samples: 64
