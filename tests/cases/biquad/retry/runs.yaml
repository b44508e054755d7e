mos_ss-cap_wcs-res_wcs_10ns:
  command: python3 tests/cases/biquad/samples.py retry mos_ss-cap_wcs-res_wcs 10 8
    12
  commit: 687efbcc89c3478dd62a8e5c70d0c3c9447ae8d6-dirty
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 18:58 UTC
  form: short
  settle_clocks: 34
  tmax_ns: 10.0
  window_samples: 64
mos_ss-cap_wcs-res_wcs_12ns:
  command: python3 tests/cases/biquad/samples.py retry mos_ss-cap_wcs-res_wcs 10 8
    12
  commit: 687efbcc89c3478dd62a8e5c70d0c3c9447ae8d6-dirty
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 18:58 UTC
  form: short
  settle_clocks: 34
  tmax_ns: 12.0
  window_samples: 64
mos_ss-cap_wcs-res_wcs_8ns:
  command: python3 tests/cases/biquad/samples.py retry mos_ss-cap_wcs-res_wcs 10 8
    12
  commit: 687efbcc89c3478dd62a8e5c70d0c3c9447ae8d6-dirty
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 18:58 UTC
  form: short
  settle_clocks: 34
  tmax_ns: 8.0
  window_samples: 64
mos_tt-cap_typ-res_typ_10ns:
  command: python3 tests/cases/biquad/samples.py retry mos_tt-cap_typ-res_typ 10 8
    12
  commit: 687efbcc89c3478dd62a8e5c70d0c3c9447ae8d6-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 19:00 UTC
  form: short
  settle_clocks: 34
  tmax_ns: 10.0
  window_samples: 64
mos_tt-cap_typ-res_typ_12ns:
  command: python3 tests/cases/biquad/samples.py retry mos_tt-cap_typ-res_typ 10 8
    12
  commit: 687efbcc89c3478dd62a8e5c70d0c3c9447ae8d6-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 19:00 UTC
  form: short
  settle_clocks: 34
  tmax_ns: 12.0
  window_samples: 64
mos_tt-cap_typ-res_typ_8ns:
  command: python3 tests/cases/biquad/samples.py retry mos_tt-cap_typ-res_typ 10 8
    12
  commit: 687efbcc89c3478dd62a8e5c70d0c3c9447ae8d6-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 19:00 UTC
  form: short
  settle_clocks: 34
  tmax_ns: 8.0
  window_samples: 64
